vco testbench: tuning, gain, start-up and stress of qpll_vco
* -------------------------------------------------------------------------
* vco.sp  oscillator testbench, drain-source varactors in
* -------------------------------------------------------------------------

.csparam dsvar = 1
.csparam fullsweep = 0
xdut tankp tankn vctrl vfine band2 band1 band0 ibias vdd 0 qpll_vco
.include vco_sweep.inc
.end
