* -------------------------------------------------------------------------
* qpll_div16.sp  TSPC divide-by-16 for the feedback path
* -------------------------------------------------------------------------

* -------------------------------------------------------------------------
* TSPC toggle stage
* -------------------------------------------------------------------------
* Rising-edge TSPC flip-flop with its inverted output fed back to its
* input. The node qb floats while ck is low, so an inverter buffers it
* before it clocks the next stage.

.subckt qpll_div16_tff ck q vdd vss wn=1u wp=2u ws=2u wo=0.5u
* precharge stage, PMOS stack wide because it limits speed in the low phase
xp1  n1 qb vdd vdd sg13_lv_pmos w={ws}    l=0.13u
xp2  x  ck n1  vdd sg13_lv_pmos w={ws}    l=0.13u
xn1  x  qb vss vss sg13_lv_nmos w={wn/2}  l=0.13u

* evaluate stage
xp3  y  ck vdd vdd sg13_lv_pmos w={wp}    l=0.13u
xn2  y  x  n2  vss sg13_lv_nmos w={wn}    l=0.13u
xn3  n2 ck vss vss sg13_lv_nmos w={wn}    l=0.13u

* output stage
xp4  qb y  vdd vdd sg13_lv_pmos w={2*wn}  l=0.13u
xn4  qb y  n3  vss sg13_lv_nmos w={wn}    l=0.13u
xn5  n3 ck vss vss sg13_lv_nmos w={wn}    l=0.13u

* buffer
xp6  q  qb vdd vdd sg13_lv_pmos w={2*wo}  l=0.13u
xn6  q  qb vss vss sg13_lv_nmos w={wo}    l=0.13u

cw_x  x  vss 0.3f
cw_y  y  vss 0.3f
cw_qb qb vss 0.3f
cw_q  q  vss 0.5f
.ends qpll_div16_tff

* -------------------------------------------------------------------------
* Divider
* -------------------------------------------------------------------------

.subckt qpll_div16 in fb vdd vss
* first stage divides to 6 GHz at the slow corner, later ones scaled down
x1 in  d2 vdd vss qpll_div16_tff wn=1.5u  wp=2u    ws=3u    wo=0.6u
x2 d2  d4 vdd vss qpll_div16_tff wn=0.8u  wp=1u    ws=1.6u  wo=0.3u
x3 d4  d8 vdd vss qpll_div16_tff wn=0.4u  wp=0.5u  ws=0.8u  wo=0.2u
x4 d8  d16 vdd vss qpll_div16_tff wn=0.4u  wp=0.5u  ws=0.8u  wo=0.4u

* fb driver, the same two inverters as the reference buffer's refo driver
* The bare TSPC stage gave fb a 200 ps rise against 60 ps on refo, so the
* detector's fb flip-flop fired 25 ps late and the loop settled with fb
* early by about that much.
xpa fbn d16 vdd vdd sg13_lv_pmos w=1u    l=0.13u
xna fbn d16 vss vss sg13_lv_nmos w=0.5u  l=0.13u
xpb fb  fbn vdd vdd sg13_lv_pmos w=3u    l=0.13u
xnb fb  fbn vss vss sg13_lv_nmos w=1.5u  l=0.13u

cw_in  in  vss 2f
cw_d16 d16 vss 1f
cw_fb  fb  vss 3f
.ends qpll_div16
