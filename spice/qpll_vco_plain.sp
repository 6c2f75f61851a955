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
xm1    outp  outn  sp    vss  sg13_lv_nmos w=152u  l=0.13u ng=76  $ as in qpll_vco
xm2    outn  outp  sn    vss  sg13_lv_nmos w=152u  l=0.13u ng=76

* Cs as in the full oscillator, where it divides the drain swing onto the
* source with the drain-source varactor path.
xcs1   sp    vss   cap_cmim w=28.3u l=28.3u                        $ 1.2 pF
xcs2   sn    vss   cap_cmim w=28.3u l=28.3u

* -------------------------------------------------------------------------
* Fine input
* -------------------------------------------------------------------------
* No drain-source varactors here. vfine keeps its bypass, and a fixed
* capacitor in place of the varactor path puts the centre frequency on the
* full oscillator's.
xcv    vfine vss   cap_cmim w=36.5u l=36.5u                        $ 2 pF
xcf1   outp  vss   cap_cmim w=13.4u l=13.4u                        $ 270 fF
xcf2   outn  vss   cap_cmim w=13.4u l=13.4u

* -------------------------------------------------------------------------
* Tank varactors on vctrl
* -------------------------------------------------------------------------
* Channel at vctrl and gate AC-coupled, so the gain is positive. Two groups
* with gates held at vdd and at 0.76 vdd put the centres of their C-V curves
* about 0.3 V apart, so their sum stays steep and nearly straight over the
* 0.35 to 0.85 V window at every corner.
xct1   outp  tp    cap_cmim w=25.8u l=25.8u                        $ 1 pF
xct2   outn  tn    cap_cmim w=25.8u l=25.8u
xrt1   tp    vdd   vss   rppd w=0.5u l=20u
xrt2   tn    vdd   vss   rppd w=0.5u l=20u
xvt1   vctrl tp    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt2   vctrl tp    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt3   vctrl tp    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt4   vctrl tp    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt5   vctrl tn    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt6   vctrl tn    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt7   vctrl tn    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt8   vctrl tn    vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1

xct3   outp  tlp   cap_cmim w=25.8u l=25.8u                        $ 1 pF
xct4   outn  tln   cap_cmim w=25.8u l=25.8u
xrt3   tlp   vtl   vss   rppd w=0.5u l=20u
xrt4   tln   vtl   vss   rppd w=0.5u l=20u
xvt9   vctrl tlp   vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt10  vctrl tlp   vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt11  vctrl tlp   vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt12  vctrl tln   vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt13  vctrl tln   vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1
xvt14  vctrl tln   vctrl vss  sg13_lv_nmos w=11u   l=0.15u ng=8  rfmode=1

* bias string: vtl at 0.76 vdd, vbm at 0.42 vdd
xrb1   vdd   vtl   vss   rppd w=0.5u l=21.6u
xrb2   vtl   vbm   vss   rppd w=0.5u l=30.6u
xrb3   vbm   vss   vss   rppd w=0.5u l=37.8u
xcbl   vtl   vss   cap_cmim w=25.8u l=25.8u
xcbm   vbm   vss   cap_cmim w=10u l=10u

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
* Wire loads
* -------------------------------------------------------------------------
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_sp   sp   vss 4f
cw_sn   sn   vss 4f

.ends qpll_vco_plain
