* -------------------------------------------------------------------------
* qpll_obuf.sp  CMOS clock chain with skew trim bank and fb buffer
* -------------------------------------------------------------------------
* One chain for each phase, all four identical. in comes from one output of
* a CML stage (qpll_cml), about 0.45 V of swing around 0.9 V.
*
* An inverter biased at its own trip point has almost no overdrive at slow
* process, -40 C and 1.14 V: three such stages draw 65 uA there against
* 400 uA at tt, and the input stage's gain at 4 GHz falls from 3.2 to 1.2,
* so a chain of them loses the swing there and the block stops dividing.
* The first three stages are therefore split-biased. Each gate is AC-coupled on
* its own, the PMOS gate rests on pb, which mirrors a reference current into
* every PMOS, and the NMOS gate is recentred from the stage's output, so the
* NMOS sinks the same current and the output rests at the NMOS's gate
* voltage. The quiescent current is then set by the reference at every
* corner instead of by the thresholds.
*
* The trim bank loads the second stage's output s2, two recentred stages
* ahead of out, so the predriver restores most of the edge that the bank
* slows. Over the whole code range the output's edge moves by 2.4 ps at tt
* and 12.6 ps at slow on the drawn block at 8 GHz input. At slow and
* 9.2 GHz, code 31 leaves out's low level just above 10% of vdd. A larger
* code makes the phase later.

.subckt qpll_obuf in out fb trim4 trim3 trim2 trim1 trim0 vdd vss

* ---------------------------------------------------------------------------
* PMOS gate bias
* ---------------------------------------------------------------------------
* The reference current is set for slow process. There every stage's edge
* takes much of the 109 ps half period at 9.2 GHz input, and with less
* current each stage stops short of the rails, the driver's gate with them,
* so out's edges slow down. The coupling capacitors are large against the
* gates for the same reason.
xmref   pb     pb     vdd    vdd  sg13_lv_pmos w=2u  l=0.13u ng=2   $ 50 uA at tt
xrref   pb     vss    vss         rppd w=0.5u l=20u                  $ 10 kohm; 18 kohm gave 70 ps edges at 9.2 GHz and slow

* ---------------------------------------------------------------------------
* Input stage, split-biased
* ---------------------------------------------------------------------------
xc1     g1     in     cap_cmim w=10u l=10u                           $ 150 fF, 5x the NMOS gate
xc1p    h1     in     cap_cmim w=10u l=10u                           $ 150 fF, 4x the PMOS gate
xr1     g1     s1     vss         rppd w=0.5u l=15u                  $ 7.8 kohm, 1.2 ns with xc1
xr1p    h1     pb     vss         rppd w=0.5u l=40u                  $ 21 kohm
xm1n    s1     g1     vss    vss  sg13_lv_nmos w=7u  l=0.13u ng=7
xm1p    s1     h1     vdd    vdd  sg13_lv_pmos w=14u l=0.13u ng=7   $ 7x the reference

* ---------------------------------------------------------------------------
* Second stage, split-biased
* ---------------------------------------------------------------------------
xc2     g2     s1     cap_cmim w=11u l=11u                           $ 180 fF
xc2p    h2     s1     cap_cmim w=11u l=11u
xr2     g2     s2     vss         rppd w=0.5u l=15u
xr2p    h2     pb     vss         rppd w=0.5u l=40u
xm2n    s2     g2     vss    vss  sg13_lv_nmos w=12u l=0.13u ng=12  $ fan-out 1, to build up the swing at slow
xm2p    s2     h2     vdd    vdd  sg13_lv_pmos w=24u l=0.13u ng=12  $ strong, so that a 1.5 um cap_cmim is one LSB

* ---------------------------------------------------------------------------
* Predriver, split-biased
* ---------------------------------------------------------------------------
* DC-coupled from s2 it rests off its trip point and clips one side of the
* edge at 9.2 GHz input, so it is recentred like the first two. xc3, xc3p
* and xc4 have their top plates on the driving node, so that the bottom
* plate's substrate capacitance loads the gate side instead of s2 and s3.
xc3     s2     g3     cap_cmim w=14u l=14u                           $ 290 fF, 6x the PMOS gate
xc3p    s2     h3     cap_cmim w=14u l=14u
xr3     g3     s3     vss         rppd w=0.5u l=15u
xr3p    h3     pb     vss         rppd w=0.5u l=40u
xm3n    s3     g3     vss    vss  sg13_lv_nmos w=20u l=0.13u ng=20  $ fan-out 2 into the driver
xm3p    s3     h3     vdd    vdd  sg13_lv_pmos w=40u l=0.13u ng=20

* ---------------------------------------------------------------------------
* Driver, recentred from its own output
* ---------------------------------------------------------------------------
* The feedback resistor holds the driver's gate at the mean of out, so out
* stays centred on its trip point whatever the predriver's swing.
xc4     s3     g4     cap_cmim w=24u l=24u                           $ 860 fF, 6x the driver's gate
xr4     g4     out    vss         rppd w=0.5u l=12u                  $ 6.2 kohm, 3.7 ns with xc4
xm4n    out    g4     vss    vss  sg13_lv_nmos w=40u l=0.13u ng=40  $ wider than half the PMOS, the fall was the slower edge at slow
xm4p    out    g4     vdd    vdd  sg13_lv_pmos w=70u l=0.13u ng=35

* ---------------------------------------------------------------------------
* Skew trim bank
* ---------------------------------------------------------------------------
* Binary in area from a 1.5 um square (about 3.4 fF); each switch scales
* with its capacitor, so every bit has the same RC. The extracted wire on s2
* and on the bottom plates sets the sizes: they are drawn for the step on
* the drawn block, not the schematic's.
xct0    s2     t0     cap_cmim w=1.5u  l=1.5u
xct1    s2     t1     cap_cmim w=2.13u l=2.13u
xct2    s2     t2     cap_cmim w=3.02u l=3.02u
xct3    s2     t3     cap_cmim w=4.27u l=4.27u
xct4    s2     t4     cap_cmim w=6.05u l=6.05u
xms0    t0     trim0  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xms1    t1     trim1  vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xms2    t2     trim2  vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xms3    t3     trim3  vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2
xms4    t4     trim4  vss    vss  sg13_lv_nmos w=8u   l=0.13u ng=4

* ---------------------------------------------------------------------------
* Feedback buffer
* ---------------------------------------------------------------------------
* Every chain carries it, so the four phases load their CML stages and
* predrivers alike; only the I chain's fb is used. It drives the
* divide-by-16's clock input.
xcf     fg     s3     cap_cmim w=4u l=4u                             $ 24 fF
xrf     fg     fa     vss         rppd w=0.5u l=40u                  $ 21 kohm
xmfan   fa     fg     vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=2
xmfap   fa     fg     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u ng=2
xmfbn   fb     fa     vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=2
xmfbp   fb     fa     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u ng=2

.ends qpll_obuf
