* -------------------------------------------------------------------------
* qpll_refbuf.sp  reference squaring buffer and divide-by-4
* -------------------------------------------------------------------------

* -------------------------------------------------------------------------
* TSPC toggle stage
* -------------------------------------------------------------------------
* Same rising-edge toggle as the feedback divider, near minimum size
* because its clock is only 250 MHz.

.subckt qpll_refbuf_tff ck q vdd vss
xp1  n1 qb vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xp2  x  ck n1  vdd sg13_lv_pmos w=0.6u   l=0.13u
xn1  x  qb vss vss sg13_lv_nmos w=0.3u   l=0.13u

xp3  y  ck vdd vdd sg13_lv_pmos w=0.4u   l=0.13u
xn2  y  x  n2  vss sg13_lv_nmos w=0.4u   l=0.13u
xn3  n2 ck vss vss sg13_lv_nmos w=0.4u   l=0.13u

xp4  qb y  vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xn4  qb y  n3  vss sg13_lv_nmos w=0.4u   l=0.13u
xn5  n3 ck vss vss sg13_lv_nmos w=0.4u   l=0.13u

xp6  q  qb vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xn6  q  qb vss vss sg13_lv_nmos w=0.3u   l=0.13u

cw_qb qb vss 0.3f
cw_q  q  vss 0.5f
.ends qpll_refbuf_tff

* -------------------------------------------------------------------------
* Reference buffer
* -------------------------------------------------------------------------

.subckt qpll_refbuf ref refo clk vdd vss

* squaring stage, PMOS twice the NMOS for a threshold near vdd/2
xp1  sq   ref  vdd  vdd sg13_lv_pmos w=2u    l=0.13u
xn1  sq   ref  vss  vss sg13_lv_nmos w=1u    l=0.13u

* detector drive, for the detector's ref input and wire
xp2  refo sq   vdd  vdd sg13_lv_pmos w=3u    l=0.13u
xn2  refo sq   vss  vss sg13_lv_nmos w=1.5u  l=0.13u

* divider drive on its own branch, so that the divider does not load refo
xp3  ckd  sq   vdd  vdd sg13_lv_pmos w=1u    l=0.13u
xn3  ckd  sq   vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* divide-by-4
x1   ckd  d2   vdd  vss qpll_refbuf_tff
x2   d2   d4   vdd  vss qpll_refbuf_tff

* logic clock drive, for about 20 fF of clock-tree input
xp4  clkb d4   vdd  vdd sg13_lv_pmos w=1u    l=0.13u
xn4  clkb d4   vss  vss sg13_lv_nmos w=0.5u  l=0.13u
xp5  clk  clkb vdd  vdd sg13_lv_pmos w=3u    l=0.13u
xn5  clk  clkb vss  vss sg13_lv_nmos w=1.5u  l=0.13u

cw_sq   sq   vss 1f
cw_refo refo vss 5f
cw_clk  clk  vss 10f
.ends qpll_refbuf
