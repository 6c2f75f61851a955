* -------------------------------------------------------------------------
* qpll_vco_plain.sp  reference VCO without drain-source varactors
* -------------------------------------------------------------------------

.subckt qpll_vco_plain outp outn vctrl vfine band2 band1 band0 ibias vdd vss

* -------------------------------------------------------------------------
* Tail mirror
* -------------------------------------------------------------------------
xmb    ibias ibias vss   vss  sg13_lv_nmos w=4u    l=0.26u ng=2   $ 200 uA reference
xmt1   sp    ibias vss   vss  sg13_lv_nmos w=50u   l=0.26u ng=25  $ x12.5, 2.5 mA a side
xmt2   sn    ibias vss   vss  sg13_lv_nmos w=50u   l=0.26u ng=25
xcb    ibias vss   cap_cmim w=10u l=10u

* -------------------------------------------------------------------------
* Cross-coupled pair
* -------------------------------------------------------------------------
xm1    outp  outn  sp    vss  sg13_lv_nmos w=96u   l=0.13u ng=48  $ start-up ratio 2 at slow
xm2    outn  outp  sn    vss  sg13_lv_nmos w=96u   l=0.13u ng=48

* Cs holds each source near RF ground. With 0.5 pF the degeneration costs
* a third of the negative conductance, so it is 2 pF.
xcs1   sp    vss   cap_cmim w=36.5u l=36.5u                        $ 2 pF
xcs2   sn    vss   cap_cmim w=36.5u l=36.5u

* -------------------------------------------------------------------------
* Fine input
* -------------------------------------------------------------------------
* No drain-source varactors here. vfine keeps the bypass so that the DAC
* sees the same load.
xcv    vfine vss   cap_cmim w=45u l=45u                            $ 3 pF

* -------------------------------------------------------------------------
* Tank varactors on vctrl
* -------------------------------------------------------------------------
* Channel at vctrl, gate AC-coupled and held at 0.85 vdd, so the gain is
* positive and vctrl railed at 0 V leaves the oxide below 1.5 V at the
* swing's peak.
xct1   outp  tp    cap_cmim w=25.8u l=25.8u                        $ 1 pF
xct2   outn  tn    cap_cmim w=25.8u l=25.8u
xrt1   tp    vtb   vss   rppd w=0.5u l=20u
xrt2   tn    vtb   vss   rppd w=0.5u l=20u
xrt3   vdd   vtb   vss   rppd w=0.5u l=15.9u                      $ 0.85 vdd tap
xrt4   vtb   vbm   vss   rppd w=0.5u l=45u
xrt5   vbm   vss   vss   rppd w=0.5u l=45u                        $ 0.42 vdd tap
xcbm   vbm   vss   cap_cmim w=10u l=10u
xct3   vtb   vss   cap_cmim w=25.8u l=25.8u
xvt1   vctrl tp    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt2   vctrl tp    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt3   vctrl tp    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt4   vctrl tp    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt5   vctrl tp    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt6   vctrl tn    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt7   vctrl tn    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt8   vctrl tn    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt9   vctrl tn    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1
xvt10  vctrl tn    vctrl vss  sg13_lv_nmos w=12u   l=0.15u ng=8  rfmode=1

* -------------------------------------------------------------------------
* Coarse bank
* -------------------------------------------------------------------------
* Bottom plates rest at the inverted bit. The inverters pull up to vbm, not
* vdd, so that an open switch sees under 1.5 V from gate to drain at the
* swing's peak while its junctions stay reverse biased.
xi0p   b0n   band0 vbm   vdd  sg13_lv_pmos w=1u    l=0.13u
xi0n   b0n   band0 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xc0p   outp  k0p   cap_cmim w=5.1u  l=5.1u                         $ 41 fF
xc0n   outn  k0n   cap_cmim w=5.1u  l=5.1u
xs0    k0p   band0 k0n   vss  sg13_lv_nmos w=16u   l=0.13u ng=8
xr0p   k0p   b0n   vss   rppd w=0.5u l=20u
xr0n   k0n   b0n   vss   rppd w=0.5u l=20u

xi1p   b1n   band1 vbm   vdd  sg13_lv_pmos w=1u    l=0.13u
xi1n   b1n   band1 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xc1p   outp  k1p   cap_cmim w=7.3u  l=7.3u                         $ 82 fF
xc1n   outn  k1n   cap_cmim w=7.3u  l=7.3u
xs1    k1p   band1 k1n   vss  sg13_lv_nmos w=32u   l=0.13u ng=16
xr1p   k1p   b1n   vss   rppd w=0.5u l=20u
xr1n   k1n   b1n   vss   rppd w=0.5u l=20u

xi2p   b2n   band2 vbm   vdd  sg13_lv_pmos w=1u    l=0.13u
xi2n   b2n   band2 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xc2p   outp  k2p   cap_cmim w=10.3u l=10.3u                        $ 164 fF
xc2n   outn  k2n   cap_cmim w=10.3u l=10.3u
xs2    k2p   band2 k2n   vss  sg13_lv_nmos w=96u   l=0.13u ng=48
xr2p   k2p   b2n   vss   rppd w=0.5u l=20u
xr2n   k2n   b2n   vss   rppd w=0.5u l=20u

* -------------------------------------------------------------------------
* Fixed tank capacitance and wire loads
* -------------------------------------------------------------------------
xcf1   outp  vss   cap_cmim w=15.9u l=15.9u                        $ replaces the varactor path
xcf2   outn  vss   cap_cmim w=15.9u l=15.9u
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_sp   sp   vss 4f
cw_sn   sn   vss 4f

.ends qpll_vco_plain
