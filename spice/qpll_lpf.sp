* -------------------------------------------------------------------------
* qpll_lpf.sp  Second-order loop filter with hold switch
* -------------------------------------------------------------------------

.subckt qpll_lpf vctrl hold vmid vdd vss

* ---------------------------------------------------------------------------
* Zero resistor and integrating capacitor
* ---------------------------------------------------------------------------
* R is three 5 kohm units in series, the same unit that sets Icp in qpll_bias,
* so Icp*R tracks only vdd.
xr1 vctrl r12   vss rppd w=1u l=19.19u
xr2 r12   r23   vss rppd w=1u l=19.19u
xr3 r23   c1top vss rppd w=1u l=19.19u

* C1, 50 pF as eight cells under the kit's 8 pF ceiling
xc1a c1top vss cap_cmim w=64.5u l=64.5u
xc1b c1top vss cap_cmim w=64.5u l=64.5u
xc1c c1top vss cap_cmim w=64.5u l=64.5u
xc1d c1top vss cap_cmim w=64.5u l=64.5u
xc1e c1top vss cap_cmim w=64.5u l=64.5u
xc1f c1top vss cap_cmim w=64.5u l=64.5u
xc1g c1top vss cap_cmim w=64.5u l=64.5u
xc1h c1top vss cap_cmim w=64.5u l=64.5u

* ---------------------------------------------------------------------------
* Ripple capacitor
* ---------------------------------------------------------------------------
xc2 vctrl vss cap_cmim w=33.6u l=33.6u                  $ 1.7 pF

* ---------------------------------------------------------------------------
* Preset switch
* ---------------------------------------------------------------------------
* Long gates keep the off-state leakage into vctrl in the nA range at 125 C.
xhinvp holdb hold vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xhinvn holdb hold vss   vss sg13_lv_nmos w=0.5u l=0.13u
xhn    vctrl hold  vmid vss sg13_lv_nmos w=4u   l=0.5u
xhp    vctrl holdb vmid vdd sg13_lv_pmos w=8u   l=0.5u

* wire loads
cw_vctrl vctrl vss 20f
cw_c1top c1top vss 30f

.ends qpll_lpf
