vco_plain testbench: tuning, gain, start-up and stress of qpll_vco_plain
* -------------------------------------------------------------------------
* vco_plain.sp  oscillator testbench, drain-source varactors out
* -------------------------------------------------------------------------

.csparam dsvar = 0
.csparam fullsweep = 0
xdut tankp tankn vctrl vfine band2 band1 band0 ibias vdd 0 qpll_vco_plain
.include vco_sweep.inc
.end
