* -------------------------------------------------------------------------
* qpll_dac.sp  4-bit resistor-string DAC for the VCO fine bias
* -------------------------------------------------------------------------

.subckt qpll_dac code3 code2 code1 code0 vfine vdd vss

* ---------------------------------------------------------------------------
* Code inverters
* ---------------------------------------------------------------------------
xi0p  c0b   code0 vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xi0n  c0b   code0 vss   vss sg13_lv_nmos w=0.5u l=0.13u
xi1p  c1b   code1 vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xi1n  c1b   code1 vss   vss sg13_lv_nmos w=0.5u l=0.13u
xi2p  c2b   code2 vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xi2n  c2b   code2 vss   vss sg13_lv_nmos w=0.5u l=0.13u
xi3p  c3b   code3 vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xi3n  c3b   code3 vss   vss sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Resistor string
* ---------------------------------------------------------------------------
* Sixteen taps one 1 kohm unit apart, about 43 uA. The end resistors put
* tap 0 at 0.125 vdd and tap 15 at 0.667 vdd, the drain-source varactors'
* steep region, so that every code moves the frequency. The short units
* keep the settling into the vfine network within the fine wait, although
* its half-code band is now 22 mV.
xrb   vss  t0   vss rppd w=1u l=13u                   $ 3.46 units
xr01  t0   t1   vss rppd w=1u l=3.76u
xr02  t1   t2   vss rppd w=1u l=3.76u
xr03  t2   t3   vss rppd w=1u l=3.76u
xr04  t3   t4   vss rppd w=1u l=3.76u
xr05  t4   t5   vss rppd w=1u l=3.76u
xr06  t5   t6   vss rppd w=1u l=3.76u
xr07  t6   t7   vss rppd w=1u l=3.76u
xr08  t7   t8   vss rppd w=1u l=3.76u
xr09  t8   t9   vss rppd w=1u l=3.76u
xr10  t9   t10  vss rppd w=1u l=3.76u
xr11  t10  t11  vss rppd w=1u l=3.76u
xr12  t11  t12  vss rppd w=1u l=3.76u
xr13  t12  t13  vss rppd w=1u l=3.76u
xr14  t13  t14  vss rppd w=1u l=3.76u
xr15  t14  t15  vss rppd w=1u l=3.76u
xrt   t15  vdd  vss rppd w=1u l=34.7u                 $ 9.22 units

* ---------------------------------------------------------------------------
* Switch tree
* ---------------------------------------------------------------------------
* Taps up to 0.34 vdd pass through NMOS alone. Paths that carry taps 6 to 15
* use transmission gates, three times wider, because body effect leaves a
* lone device too weak between 0.4 and 0.7 V and a step must settle within
* the fine wait at the slow corner.

* bit 0
xa0   s00   c0b   t0    vss sg13_lv_nmos w=1u   l=0.13u
xa1   s00   code0 t1    vss sg13_lv_nmos w=1u   l=0.13u
xa2   s01   c0b   t2    vss sg13_lv_nmos w=1u   l=0.13u
xa3   s01   code0 t3    vss sg13_lv_nmos w=1u   l=0.13u
xa4   s02   c0b   t4    vss sg13_lv_nmos w=1u   l=0.13u
xa5   s02   code0 t5    vss sg13_lv_nmos w=1u   l=0.13u
xa6n  s03   c0b   t6    vss sg13_lv_nmos w=3u   l=0.13u
xa6p  s03   code0 t6    vdd sg13_lv_pmos w=6u   l=0.13u
xa7n  s03   code0 t7    vss sg13_lv_nmos w=3u   l=0.13u
xa7p  s03   c0b   t7    vdd sg13_lv_pmos w=6u   l=0.13u
xa8n  s04   c0b   t8    vss sg13_lv_nmos w=3u   l=0.13u
xa8p  s04   code0 t8    vdd sg13_lv_pmos w=6u   l=0.13u
xa9n  s04   code0 t9    vss sg13_lv_nmos w=3u   l=0.13u
xa9p  s04   c0b   t9    vdd sg13_lv_pmos w=6u   l=0.13u
xa10n s05   c0b   t10   vss sg13_lv_nmos w=3u   l=0.13u
xa10p s05   code0 t10   vdd sg13_lv_pmos w=6u   l=0.13u
xa11n s05   code0 t11   vss sg13_lv_nmos w=3u   l=0.13u
xa11p s05   c0b   t11   vdd sg13_lv_pmos w=6u   l=0.13u
xa12n s06   c0b   t12   vss sg13_lv_nmos w=3u   l=0.13u
xa12p s06   code0 t12   vdd sg13_lv_pmos w=6u   l=0.13u
xa13n s06   code0 t13   vss sg13_lv_nmos w=3u   l=0.13u
xa13p s06   c0b   t13   vdd sg13_lv_pmos w=6u   l=0.13u
xa14n s07   c0b   t14   vss sg13_lv_nmos w=3u   l=0.13u
xa14p s07   code0 t14   vdd sg13_lv_pmos w=6u   l=0.13u
xa15n s07   code0 t15   vss sg13_lv_nmos w=3u   l=0.13u
xa15p s07   c0b   t15   vdd sg13_lv_pmos w=6u   l=0.13u

* bit 1
xb0   s10   c1b   s00   vss sg13_lv_nmos w=1u   l=0.13u
xb1   s10   code1 s01   vss sg13_lv_nmos w=1u   l=0.13u
xb2   s11   c1b   s02   vss sg13_lv_nmos w=1u   l=0.13u
xb3n  s11   code1 s03   vss sg13_lv_nmos w=3u   l=0.13u
xb3p  s11   c1b   s03   vdd sg13_lv_pmos w=6u   l=0.13u
xb4n  s12   c1b   s04   vss sg13_lv_nmos w=3u   l=0.13u
xb4p  s12   code1 s04   vdd sg13_lv_pmos w=6u   l=0.13u
xb5n  s12   code1 s05   vss sg13_lv_nmos w=3u   l=0.13u
xb5p  s12   c1b   s05   vdd sg13_lv_pmos w=6u   l=0.13u
xb6n  s13   c1b   s06   vss sg13_lv_nmos w=3u   l=0.13u
xb6p  s13   code1 s06   vdd sg13_lv_pmos w=6u   l=0.13u
xb7n  s13   code1 s07   vss sg13_lv_nmos w=3u   l=0.13u
xb7p  s13   c1b   s07   vdd sg13_lv_pmos w=6u   l=0.13u

* bit 2
xc0   s20   c2b   s10   vss sg13_lv_nmos w=1u   l=0.13u
xc1n  s20   code2 s11   vss sg13_lv_nmos w=3u   l=0.13u
xc1p  s20   c2b   s11   vdd sg13_lv_pmos w=6u   l=0.13u
xc2n  s21   c2b   s12   vss sg13_lv_nmos w=3u   l=0.13u
xc2p  s21   code2 s12   vdd sg13_lv_pmos w=6u   l=0.13u
xc3n  s21   code2 s13   vss sg13_lv_nmos w=3u   l=0.13u
xc3p  s21   c2b   s13   vdd sg13_lv_pmos w=6u   l=0.13u

* bit 3
xd0n  vfine c3b   s20   vss sg13_lv_nmos w=3u   l=0.13u
xd0p  vfine code3 s20   vdd sg13_lv_pmos w=6u   l=0.13u
xd1n  vfine code3 s21   vss sg13_lv_nmos w=3u   l=0.13u
xd1p  vfine c3b   s21   vdd sg13_lv_pmos w=6u   l=0.13u

* wire loads
cw_vfine vfine vss 10f
cw_string t8 vss 20f

.ends qpll_dac
