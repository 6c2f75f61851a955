* -------------------------------------------------------------------------
* qpll_bias.sp  Bias currents and mid-supply reference
* -------------------------------------------------------------------------

.subckt qpll_bias en ibias_vco ibias_div ibias_cp vmid vdd vss

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
xenp enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Mid-supply divider
* ---------------------------------------------------------------------------
* Two 40 kohm legs draw 15 uA. The switches at both ends drop the same few mV,
* so vmid stays centred.
xdvp  dtop enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u
xdrt  dtop vmid vss      rppd         w=0.5u l=77.6u
xdrb  vmid dbot vss      rppd         w=0.5u l=77.6u
xdvn  dbot en   vss  vss sg13_lv_nmos w=2u l=0.13u
xdc   vmid vss           cap_cmim     w=20u l=20u       $ filters the amplifier input

* ---------------------------------------------------------------------------
* Self-biased reference, 20 uA
* ---------------------------------------------------------------------------
xrn1 vn   vn   vss  vss sg13_lv_nmos w=2u  l=1u
xrn2 vp   vn   nsrc vss sg13_lv_nmos w=8u  l=1u ng=4    $ 4:1 against xrn1
xrrs nsrc vss  vss      rppd         w=1u  l=22.4u
xrp1 vn   vp   vdd  vdd sg13_lv_pmos w=4u  l=1u
xrp2 vp   vp   vdd  vdd sg13_lv_pmos w=4u  l=1u

* start-up pulls vp down until vn rises
xsup sn   enb  vdd  vdd sg13_lv_pmos w=0.5u l=8u        $ about 1 uA pull-up
xsun sn   vn   vss  vss sg13_lv_nmos w=2u   l=0.5u
xsuo sn   enb  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xsuk vp   sn   vss  vss sg13_lv_nmos w=1u   l=0.5u

* shut-down
xoffp vp  en   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xoffn vn  enb  vss  vss sg13_lv_nmos w=1u   l=0.13u

* ---------------------------------------------------------------------------
* Divider current
* ---------------------------------------------------------------------------
xodiv ibias_div vp vdd vdd sg13_lv_pmos w=20u l=1u ng=5    $ 100 uA

* ---------------------------------------------------------------------------
* Pump current, vmid across four 1.25 kohm filter units
* ---------------------------------------------------------------------------
* Amplifier with the sense node on the mirror-diode side, so its output
* (pcp) rises with vsense.
xan1 ndio vsense atail vss sg13_lv_nmos w=4u  l=1u
xan2 pcp  vmid   atail vss sg13_lv_nmos w=4u  l=1u
xap1 ndio ndio   vdd   vdd sg13_lv_pmos w=4u  l=1u
xap2 pcp  ndio   vdd   vdd sg13_lv_pmos w=4u  l=1u
xat  atail vn    vss   vss sg13_lv_nmos w=2u  l=1u      $ 20 uA
xcc  pcp  vdd            cap_cmim     w=36u l=36u       $ 2 pF dominant pole

xcpi vsense pcp vdd vdd sg13_lv_pmos w=64u l=2u ng=8    $ 120 uA at vmid
xcr1 vsense cr12 vss    rppd         w=1u  l=4.7u       $ same unit as the filter R
xcr2 cr12   cr23 vss    rppd         w=1u  l=4.7u
xcr3 cr23   cr34 vss    rppd         w=1u  l=4.7u
xcr4 cr34   vss  vss    rppd         w=1u  l=4.7u
xcpo ibias_cp pcp vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xcoff pcp en vdd vdd    sg13_lv_pmos w=1u  l=0.13u

* ---------------------------------------------------------------------------
* VCO current, 204 uA at tt, two shares
* ---------------------------------------------------------------------------
* The self-biased share rises with temperature, as the pair's mobility
* falls, and keeps 203 uA at slow (125 C), where the vco bench's start-up
* ratio of 2 is taken with 200 uA. The vmid/R share is flat in temperature,
* so the total stays at 293 uA or less at fast process, 125 C and 1.26 V,
* where a larger swing would pull band 0's top under 8.2 GHz.
xovr  ibias_vco pcp vdd vdd sg13_lv_pmos w=56u l=2u ng=7    $ 7/8 of the pump's mirror, about 103 uA at tt
xovco ibias_vco vp  vdd vdd sg13_lv_pmos w=20u l=1u ng=5    $ as the divider's, about 100 uA at tt

* wire loads
cw_vp    vp    vss 20f
cw_pcp   pcp   vss 20f
cw_vmid  vmid  vss 30f

.ends qpll_bias
