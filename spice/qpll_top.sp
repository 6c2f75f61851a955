* -------------------------------------------------------------------------
* qpll_top.sp  quadrature clock generator, analog top level
* -------------------------------------------------------------------------
* The blocks are not included here, because the benches and signoff supply
* every cell once.


.subckt qpll_top ref out_i out_q out_ib out_qb
+ band2 band1 band0 fine3 fine2 fine1 fine0
+ hold pfd_en bias_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ rot1 rot0 sel1 sel0 skew_rst clk fb pd_err skew_hi vdd vss

* bias and fine code
xbias   bias_en ibias_vco ibias_div ibias_cp vmid vdd vss qpll_bias
xdac    fine3 fine2 fine1 fine0 vfine vdd vss qpll_dac

* oscillator and tank
xcoil   tankp tankn vdd vss qpll_coil
xvco    tankp tankn vctrl vfine band2 band1 band0 ibias_vco vdd vss qpll_vco

* quadrature block (drawn): divide-by-2, CML stages, chains and fb
xquad   tankp tankn out_i out_q out_ib out_qb fbclk
+       trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+       trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+       ibias_div vdd vss qpll_quad

* feedback and reference
xdiv16  fbclk fb vdd vss qpll_div16
xref    ref refo clk vdd vss qpll_refbuf

* detector, pump and filter
xpfd    refo fb pfd_en up upb dn dnb pd_err vdd vss qpll_pfd
xcp     up upb dn dnb vctrl ibias_cp vdd vss qpll_cp
xlpf    vctrl hold vmid vdd vss qpll_lpf

* skew sensor on the outputs
xskew   out_i out_q out_ib out_qb rot1 rot0 sel1 sel0 skew_rst clk skew_hi vdd vss qpll_skew

* wire loads
cw_tankp  tankp  vss 8f
cw_tankn  tankn  vss 8f
cw_fbclk  fbclk  vss 4f
cw_fb     fb     vss 6f
cw_refo   refo   vss 6f
cw_up     up     vss 3f
cw_upb    upb    vss 3f
cw_dn     dn     vss 3f
cw_dnb    dnb    vss 3f
cw_vctrl  vctrl  vss 15f
cw_vfine  vfine  vss 10f
cw_vmid   vmid   vss 10f
cw_clk    clk    vss 10f

.ends qpll_top
