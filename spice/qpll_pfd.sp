* -------------------------------------------------------------------------
* qpll_pfd.sp  TSPC phase-frequency detector with lock sample
* -------------------------------------------------------------------------

* -------------------------------------------------------------------------
* Resettable edge flip-flop
* -------------------------------------------------------------------------
* Data is tied high. The node a is armed while ck is low and cleared by rst.
* The output qb falls at the ck edge and rises at the reset.

.subckt qpll_pfd_edge ck rst qb vdd vss
* arm and clear
* The arming stack is small, because a has a whole half period and rst
* should carry little load. The clear is wide, because a drives the wide
* output gates and sets most of the reset delay.
xp1  n1 rst vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xp2  a  ck  n1  vdd sg13_lv_pmos w=0.6u   l=0.13u
xn1  a  rst vss vss sg13_lv_nmos w=2.4u   l=0.13u

* output
* Wide, so that qb settles within the shortest pulse and holds against the
* reset gate's edge. With half these widths a pulse's end still moved with
* its width up to about 250 ps, which raised the detector's gain by a quarter
* for phase errors below 20 ps.
xp3  qb a   vdd vdd sg13_lv_pmos w=6u     l=0.13u
xn2  qb ck  n2  vss sg13_lv_nmos w=4u     l=0.13u
xn3  n2 a   vss vss sg13_lv_nmos w=4u     l=0.13u

* keeper on qb
* A weak half-latch holds qb high while ck is low. Without it the floating
* qb is pulled down through the reset gate's gate capacitance and fires a
* false output pulse (seen at fs, 125 C and 1.14 V).
xp5  k  qb  vdd vdd sg13_lv_pmos w=0.3u   l=0.13u
xn5  k  qb  vss vss sg13_lv_nmos w=0.15u  l=0.13u
xp6  qb k   vdd vdd sg13_lv_pmos w=0.15u  l=0.5u     $ weak, the 4 um stack wins

cw_a  a  vss 0.3f
cw_qb qb vss 0.5f
.ends qpll_pfd_edge

* -------------------------------------------------------------------------
* Sampling flip-flop
* -------------------------------------------------------------------------
* Rising-edge TSPC flip-flop. Its output qb is the inverted sample and
* floats for the 2 ns that ck is low, which it holds easily.

.subckt qpll_pfd_sample d ck qb vdd vss
* near minimum, 250 MHz only
xp1  n1 d   vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xp2  x  ck  n1  vdd sg13_lv_pmos w=0.6u   l=0.13u
xn1  x  d   vss vss sg13_lv_nmos w=0.3u   l=0.13u

xp3  y  ck  vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xn2  y  x   n2  vss sg13_lv_nmos w=0.4u   l=0.13u
xn3  n2 ck  vss vss sg13_lv_nmos w=0.4u   l=0.13u

xp4  qb y   vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
xn4  qb y   n3  vss sg13_lv_nmos w=0.4u   l=0.13u
xn5  n3 ck  vss vss sg13_lv_nmos w=0.4u   l=0.13u

cw_qb qb vss 0.3f
.ends qpll_pfd_sample

* -------------------------------------------------------------------------
* Delay stage
* -------------------------------------------------------------------------

.subckt qpll_pfd_slow in out vdd vss lg=0.4u
* long gates give the delay without load capacitors
xp   out in vdd vdd sg13_lv_pmos w=0.6u   l={lg}
xn   out in vss vss sg13_lv_nmos w=0.3u   l={lg}
.ends qpll_pfd_slow

* -------------------------------------------------------------------------
* Complementary output pair
* -------------------------------------------------------------------------
* The transmission gate matches the delay of the first inverter, so that
* out and outb cross together.

.subckt qpll_pfd_pair in out outb vdd vss
* output inverters sized for about 5 fF of pump switch gate
xp1  m1   in   vdd  vdd sg13_lv_pmos w=1u     l=0.13u
xn1  m1   in   vss  vss sg13_lv_nmos w=0.5u   l=0.13u
xp2  out  m1   vdd  vdd sg13_lv_pmos w=2u     l=0.13u
xn2  out  m1   vss  vss sg13_lv_nmos w=1u     l=0.13u

xpt  m2   vss  in   vdd sg13_lv_pmos w=0.6u   l=0.13u   $ always on
xnt  m2   vdd  in   vss sg13_lv_nmos w=0.4u   l=0.13u   $ always on
xp3  outb m2   vdd  vdd sg13_lv_pmos w=2u     l=0.13u
xn3  outb m2   vss  vss sg13_lv_nmos w=1u     l=0.13u

* weak cross-coupled pair, pulls the two edges together
xp4  outb out  vdd  vdd sg13_lv_pmos w=0.3u   l=0.13u
xn4  outb out  vss  vss sg13_lv_nmos w=0.15u  l=0.13u
xp5  out  outb vdd  vdd sg13_lv_pmos w=0.3u   l=0.13u
xn5  out  outb vss  vss sg13_lv_nmos w=0.15u  l=0.13u

cw_out  out  vss 2f
cw_outb outb vss 2f
.ends qpll_pfd_pair

* -------------------------------------------------------------------------
* Detector
* -------------------------------------------------------------------------

.subckt qpll_pfd ref fb en up upb dn dnb pd_err vdd vss

* edge flip-flops, outputs active low
xfup ref rst upl vdd vss qpll_pfd_edge
xfdn fb  rst dnl vdd vss qpll_pfd_edge

* reset when both outputs are high or en is low
* This OAI gate is the AND of the two outputs (a NAND and an inverter in
* one stage) with en. No delay stage is added because the loop through it
* and the flip-flops already keeps both outputs high for about 160 ps at tt
* (110 ps at ff, 220 ps at ss), which the pump needs to leave no dead zone.
* The PMOS stack is kept narrow, because its gate-drain capacitance kicks
* the later output as rst rises. At 3 um that kick alone moved the later
* pulse's start by 5 ps.
xp1  rst   upl   n1   vdd sg13_lv_pmos w=1.75u l=0.13u
xp2  n1    dnl   vdd  vdd sg13_lv_pmos w=1.75u l=0.13u
xp3  rst   en    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xn1  rst   upl   n2   vss sg13_lv_nmos w=0.4u  l=0.13u
xn2  rst   dnl   n2   vss sg13_lv_nmos w=0.4u  l=0.13u
xn3  n2    en    vss  vss sg13_lv_nmos w=1.2u  l=0.13u

* pump drive
xoup upl  upb  up   vdd vss qpll_pfd_pair
xodn dnl  dnb  dn   vdd vss qpll_pfd_pair

* lock sample: up at the delayed ref edge, dn at the delayed fb edge
* Four long-gate inverters give about 380 ps at tt, so pd_err stays low
* for phase errors within about 250 ps (150 ps at ff, 350 ps at ss).
xr1  ref   r1    vdd  vss qpll_pfd_slow
xr2  r1    r2    vdd  vss qpll_pfd_slow
xr3  r2    r3    vdd  vss qpll_pfd_slow
xr4  r3    refd  vdd  vss qpll_pfd_slow
xb1  fb    b1    vdd  vss qpll_pfd_slow
xb2  b1    b2    vdd  vss qpll_pfd_slow
xb3  b2    b3    vdd  vss qpll_pfd_slow
xb4  b3    fbd   vdd  vss qpll_pfd_slow
xsup upl   refd  ups  vdd vss qpll_pfd_sample
xsdn dnl   fbd   dns  vdd vss qpll_pfd_sample

* pd_err = ups or dns, sizes near minimum
xp4  n3     ups  vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xp5  errb   dns  n3   vdd sg13_lv_pmos w=0.6u  l=0.13u
xn4  errb   ups  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xn5  errb   dns  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xp6  pd_err errb vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xn6  pd_err errb vss  vss sg13_lv_nmos w=0.3u  l=0.13u

cw_rst    rst    vss 1f
cw_pd_err pd_err vss 2f
.ends qpll_pfd
