* -------------------------------------------------------------------------
* qpll_coil.sp  external centre-tapped tank coil, pi model
* -------------------------------------------------------------------------
* The kit has no inductor model, so ideal L, R and C stand in for the
* off-block coil. The series resistance sets the coil's Q to {coil_q} at
* 8 GHz.

.subckt qpll_coil outp outn ct vss
.param lhalf = 0.4n                                   $ 0.8 nH differential
.param rhalf = '2*3.14159265*8e9*lhalf/coil_q'
.param cox   = 15f
.param rsub  = 300

* series arms
l1   outp  np   {lhalf}
r1   np    ct   {rhalf}
l2   outn  nn   {lhalf}
r2   nn    ct   {rhalf}

* oxide and substrate at each end
c1   outp  sp   {cox}
rs1  sp    vss  {rsub}
c2   outn  sn   {cox}
rs2  sn    vss  {rsub}

.ends qpll_coil
