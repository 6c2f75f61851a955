vco_table testbench: every band and fine code of qpll_vco
* -------------------------------------------------------------------------
* vco_table.sp  the full tuning table, drain-source varactors in
* -------------------------------------------------------------------------
* The vco bench with all 128 codes swept: its log's tuning lines are the
* tables of the logic bench's cases, and fine_min_step_mhz covers every
* band. No row uses it; make vco-table runs it at one corner.

.csparam dsvar = 1
.csparam fullsweep = 1
xdut tankp tankn vctrl vfine band2 band1 band0 ibias vdd 0 qpll_vco
.include vco_sweep.inc
.end
