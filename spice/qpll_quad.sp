* -------------------------------------------------------------------------
* qpll_quad.sp  quadrature block: divider, CML stages, output chains
* -------------------------------------------------------------------------
* Each CML stage drives the two chains of its pair. Every chain carries an
* identical feedback buffer, so all four phases see the same load; the I
* chain's drives fbclk to the divide-by-16 and the other three are dummies.
* Each chain has its own 5-bit trim bank, and the skew sensor hangs on the
* outputs themselves.
*
* The block is drawn (layout/qpll_quad.py), so its wire loads come from the
* extracted layout and none are estimated here.

.subckt qpll_quad ckp ckn out_i out_q out_ib out_qb fbclk
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ ibias vdd vss

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
xdiv2   ckp ckn i ib q qb ibias vdd vss qpll_div2

* ---------------------------------------------------------------------------
* CML tail bias
* ---------------------------------------------------------------------------
* The divider's diode runs at 50 uA/um, which would leave the CML tails in
* triode at slow. Its 100 uA is copied into a diode at 8 uA/um instead.
xmb1    pb     ibias  vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=1   $ 100 uA, copy of the divider's diode
xmb2    pb     pb     vdd    vdd  sg13_lv_pmos w=8u  l=0.26u ng=2   $ long, so the two PMOS match
xmb3    nb     pb     vdd    vdd  sg13_lv_pmos w=8u  l=0.26u ng=2
xmb4    nb     nb     vss    vss  sg13_lv_nmos w=12u l=0.13u ng=6   $ 8 uA/um, tails are 10x

* ---------------------------------------------------------------------------
* CML stages, one for each pair
* ---------------------------------------------------------------------------
xcml_i  i  ib  ci  cib  nb vdd vss qpll_cml
xcml_q  q  qb  cq  cqb  nb vdd vss qpll_cml

* ---------------------------------------------------------------------------
* Output chains
* ---------------------------------------------------------------------------
* Four inverting stages, so out_i follows i.
xbuf_i  ci   out_i   fbclk   trim_i4  trim_i3  trim_i2  trim_i1  trim_i0  vdd vss qpll_obuf
xbuf_ib cib  out_ib  fbd_ib  trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 vdd vss qpll_obuf
xbuf_q  cq   out_q   fbd_q   trim_q4  trim_q3  trim_q2  trim_q1  trim_q0  vdd vss qpll_obuf
xbuf_qb cqb  out_qb  fbd_qb  trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0 vdd vss qpll_obuf

.ends qpll_quad
