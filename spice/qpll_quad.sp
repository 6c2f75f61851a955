* -------------------------------------------------------------------------
* qpll_quad.sp  quadrature block: divider, CML stages, output chains
* -------------------------------------------------------------------------
* Each CML stage drives the two chains of its pair. Every chain carries an
* identical feedback buffer, so all four phases see the same load; the I
* chain's drives fbclk to the divide-by-16 and the other three are dummies
* (review finding T4). Each chain's tap output (ti, tq, tib, tqb) feeds the
* skew sensor behind its own two stages (T5, U3).
*
* The I pair's chains take trim3..trim0 and the Q pair's take trim4 on all
* four bits, so the pair difference is trim[3:0] - 15*trim4. Code -1 then
* acts as 0 and each negative code sits one step nearer zero, which keeps the
* signed code monotonic without a decoder in the 4 GHz path.
*
* The block is drawn (layout/qpll_quad.py), so its wire loads come from the
* extracted layout and none are estimated here.

.subckt qpll_quad ckp ckn out_i out_q out_ib out_qb fbclk ti tq tib tqb
+ trim4 trim3 trim2 trim1 trim0 ibias vdd vss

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
xbuf_i  ci   out_i   ti   fbclk  trim3 trim2 trim1 trim0 vdd vss qpll_obuf
xbuf_ib cib  out_ib  tib  fbd_ib trim3 trim2 trim1 trim0 vdd vss qpll_obuf
xbuf_q  cq   out_q   tq   fbd_q  trim4 trim4 trim4 trim4 vdd vss qpll_obuf
xbuf_qb cqb  out_qb  tqb  fbd_qb trim4 trim4 trim4 trim4 vdd vss qpll_obuf

.ends qpll_quad
