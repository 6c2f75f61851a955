vco_bias testbench: top of band 0 with the oscillator fed by qpll_bias
* -------------------------------------------------------------------------
* vco_bias.sp  oscillator, bias block and top-level load
* -------------------------------------------------------------------------
* The vco bench feeds the oscillator from an ideal 200 uA. Here ibias_vco
* comes from qpll_bias as in qpll_top, whose current moves with process,
* temperature and supply, and the tank's swing and the varactors' mean
* capacitance move with it. Band 0, fine 0 and vctrl at the window's top,
* 0.85 V, give the highest frequency of the range.

* -------------------------------------------------------------------------
* Circuit, wired as in qpll_top
* -------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
xbias   en ibias_vco ibias_div ibias_cp vmid vdd 0 qpll_bias
vmvco   ibias_vco nvco  0                                  $ ammeter
xlcp    ibias_cp ibias_cp 0 0 sg13_lv_nmos w=40u l=2u ng=4  $ the pump's input diode
xdac    0 0 0 0 vfine vdd 0 qpll_dac                       $ fine 0
xcoil   tankp   tankn   vdd     0       qpll_coil
.param qcoil = {coil_q}                                   $ the coil's Q, set by the corner or the row
xvco    tankp tankn vctrl vfine 0 0 0 nvco vdd 0 qpll_vco   $ band 0

* quadrature block with the outputs' 150 fF, divide-by-16 on fbclk
xquad   tankp tankn out_i out_q out_ib out_qb fbclk
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       ibias_div vdd 0 qpll_quad
cli     out_i   0       150f
clq     out_q   0       150f
clib    out_ib  0       150f
clqb    out_qb  0       150f
xdiv16  fbclk fb vdd 0 qpll_div16

* wire loads of qpll_top
cw_tankp  tankp  0 8f
cw_tankn  tankn  0 8f
cw_fbclk  fbclk  0 4f
cw_fb     fb     0 6f
cw_vctrl  vctrl  0 15f
cw_vfine  vfine  0 10f
cw_vmid   vmid   0 10f

* vctrl from a source through the filter's shunt capacitor, as in the vco
* bench; a kick on the tank starts the oscillation from the operating point
vvc     vcs     0       0.85
rvc     vcs     vctrl   20
xcvc    vctrl   0       cap_cmim w=33u l=33u
ikick   tankp   tankn   pulse(0 1m 20p 10p 10p 30p 1)

* -------------------------------------------------------------------------
* Measurement
* -------------------------------------------------------------------------
* The frequency over 30 periods from 26 ns, after the swing and the bias
* nodes have settled, and the bias current and swing over the same time.
.control
set num_threads=1
save v(tankp) v(tankn) i(vmvco)
tran 2p 30n 0 2p
let vd = v(tankp) - v(tankn)
meas tran ta when vd=0 rise=1 td=26n
meas tran tb when vd=0 rise=31 td=26n
meas tran ibv avg i(vmvco) from=26n to=30n
meas tran vmax max vd from=26n to=30n
meas tran vmin min vd from=26n to=30n
let fhi = 30/(tb - ta)/1e9
let iua = ibv*1e6
let swing = vmax - vmin
echo "f_high_ghz = $&fhi"
echo "ibias_vco_ua = $&iua"
echo "swing_vppd = $&swing"
.endc
.end
