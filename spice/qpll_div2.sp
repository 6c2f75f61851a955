* -------------------------------------------------------------------------
* qpll_div2.sp  CML divide-by-2 with quadrature outputs
* -------------------------------------------------------------------------

.subckt qpll_div2 ckp ckn i ib q qb ibias vdd vss

* ---------------------------------------------------------------------------
* Clock input and bias
* ---------------------------------------------------------------------------
* The clock devices are the latch tails. Their gates rest at the reference
* diode's voltage through the rppd resistors, so each mirrors 5x ibias, and the
* tank swing rides on top. A separate tail device would not fit in 1.14 V.
xmref   ibias  ibias  vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=1   $ 100 uA at 50 uA/um
xrbp    ibias  ckpg   vss         rppd w=0.5u l=20u                $ 10 kohm, 2 ns with the coupling cap
xrbn    ibias  ckng   vss         rppd w=0.5u l=20u
xccp    ckp    ckpg   cap_cmim w=12u l=12u                         $ 216 fF, 3x the clock gates
xccn    ckn    ckng   cap_cmim w=12u l=12u

* ---------------------------------------------------------------------------
* Master latch, transparent while ckp is high
* ---------------------------------------------------------------------------
xm1ck   tm1    ckpg   vss    vss  sg13_lv_nmos w=14u l=0.13u ng=7   $ 0.7 mA at rest
xm1hd   hm1    ckng   vss    vss  sg13_lv_nmos w=14u l=0.13u ng=7
xm1dp   ib     qb     tm1    vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ wide for gm/I, i follows qb
xm1dn   i      q      tm1    vss  sg13_lv_nmos w=16u l=0.13u ng=8
xm1xp   ib     i      hm1    vss  sg13_lv_nmos w=12u l=0.13u ng=6   $ loop gain above 2 at slow
xm1xn   i      ib     hm1    vss  sg13_lv_nmos w=12u l=0.13u ng=6
xr1p    vdd    i      vss         rppd w=2u l=3.4u                 $ 450 ohm
xr1n    vdd    ib     vss         rppd w=2u l=3.4u

* ---------------------------------------------------------------------------
* Slave latch, transparent while ckn is high
* ---------------------------------------------------------------------------
xm2ck   tm2    ckng   vss    vss  sg13_lv_nmos w=14u l=0.13u ng=7
xm2hd   hm2    ckpg   vss    vss  sg13_lv_nmos w=14u l=0.13u ng=7
xm2dp   qb     i      tm2    vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ q follows i
xm2dn   q      ib     tm2    vss  sg13_lv_nmos w=16u l=0.13u ng=8
xm2xp   qb     q      hm2    vss  sg13_lv_nmos w=12u l=0.13u ng=6
xm2xn   q      qb     hm2    vss  sg13_lv_nmos w=12u l=0.13u ng=6
xr2p    vdd    q      vss         rppd w=2u l=3.4u
xr2n    vdd    qb     vss         rppd w=2u l=3.4u

.ends qpll_div2
