* -------------------------------------------------------------------------
* qpll_lpf.sp  Second-order loop filter with hold switch
* -------------------------------------------------------------------------

.subckt qpll_lpf vctrl hold vmid vdd vss

* ---------------------------------------------------------------------------
* Zero resistor and integrating capacitor
* ---------------------------------------------------------------------------
* R is nine 1.25 kohm units in series, the unit that sets Icp in qpll_bias,
* so Icp*R tracks only vdd. Icp*R of 2.25 vmid holds the bandwidth within
* 2.5 to 4 MHz at the oscillator's 330 to 360 MHz/V, and C1 keeps the zero
* at 750 ns.
xr1 vctrl r12   vss rppd w=1u l=4.7u
xr2 r12   r23   vss rppd w=1u l=4.7u
xr3 r23   r34   vss rppd w=1u l=4.7u
xr4 r34   r45   vss rppd w=1u l=4.7u
xr5 r45   r56   vss rppd w=1u l=4.7u
xr6 r56   r67   vss rppd w=1u l=4.7u
xr7 r67   r78   vss rppd w=1u l=4.7u
xr8 r78   r89   vss rppd w=1u l=4.7u
xr9 r89   c1top vss rppd w=1u l=4.7u

* C1, 67 pF as nine cells under the kit's 8 pF ceiling
xc1a c1top vss cap_cmim w=70.3u l=70.3u
xc1b c1top vss cap_cmim w=70.3u l=70.3u
xc1c c1top vss cap_cmim w=70.3u l=70.3u
xc1d c1top vss cap_cmim w=70.3u l=70.3u
xc1e c1top vss cap_cmim w=70.3u l=70.3u
xc1f c1top vss cap_cmim w=70.3u l=70.3u
xc1g c1top vss cap_cmim w=70.3u l=70.3u
xc1h c1top vss cap_cmim w=70.3u l=70.3u
xc1i c1top vss cap_cmim w=70.3u l=70.3u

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
