* -------------------------------------------------------------------------
* qpll_top.sp  quadrature clock generator, analog top level
* -------------------------------------------------------------------------
* The trim code's use is in qpll_quad. The blocks are not included here,
* because the benches and signoff supply every cell once.


.subckt qpll_top ref out_i out_q out_ib out_qb
+ band2 band1 band0 fine3 fine2 fine1 fine0
+ hold pfd_en bias_en trim4 trim3 trim2 trim1 trim0 chop skew_rst
+ clk fb pd_err skew_hi vdd vss

* bias and fine code
xbias   bias_en ibias_vco ibias_div ibias_cp vmid vdd vss qpll_bias
xdac    fine3 fine2 fine1 fine0 vfine vdd vss qpll_dac

* oscillator and tank
xcoil   tankp tankn vdd vss qpll_coil
xvco    tankp tankn vctrl vfine band2 band1 band0 ibias_vco vdd vss qpll_vco

* quadrature block (drawn): divide-by-2, CML stages, chains, fb and taps
xquad   tankp tankn out_i out_q out_ib out_qb fbclk ti tq tib tqb
+       trim4 trim3 trim2 trim1 trim0 ibias_div vdd vss qpll_quad

* feedback and reference
xdiv16  fbclk fb vdd vss qpll_div16
xref    ref refo clk vdd vss qpll_refbuf

* detector, pump and filter
xpfd    refo fb pfd_en up upb dn dnb pd_err vdd vss qpll_pfd
xcp     up upb dn dnb vctrl ibias_cp vdd vss qpll_cp
xlpf    vctrl hold vmid vdd vss qpll_lpf

* skew sensor on the block's taps
xskew   ti tq tib tqb skew_rst chop clk skew_hi vdd vss qpll_skew

* wire loads
cw_tankp  tankp  vss 8f
cw_tankn  tankn  vss 8f
cw_fbclk  fbclk  vss 4f
cw_ti     ti     vss 4f
cw_tq     tq     vss 4f
cw_tib    tib    vss 4f
cw_tqb    tqb    vss 4f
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
