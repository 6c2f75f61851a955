* -------------------------------------------------------------------------
* qpll_obuf.sp  CMOS clock chain with skew trim, sensor tap and fb buffer
* -------------------------------------------------------------------------
* One chain for each phase, all four identical. in comes from one output of
* a CML stage (qpll_cml), so in swings about 0.45 to 0.55 V around 0.95 V.
*
* At slow (ss, 1.14 V, 125 C) an FO4 inverter takes 93 ps and an inverter
* biased at its trip point has a small-signal gain of about 1 at 4.6 GHz,
* even at a fan-out of 1, so no stage can restore a lost swing there. The
* chain therefore keeps every stage centred on its own trip point instead:
* the first two stages and the driver are AC-coupled and self-biased, so a
* partial swing still crosses mid-rail at the right time and the duty stays
* near 50%. A DC-coupled chain lets its mean drift off the next trip point
* and turns a partial swing into a 30% duty (review finding T3).
*
* Every inverter is built from 1 um NMOS and 2 um PMOS fingers, so all
* stages share one trip point (about 0.6 V at tt). A coupling capacitor's
* bottom plate (second terminal, Metal5) faces the driving node.

.subckt qpll_obuf in out tap fb trim3 trim2 trim1 trim0 vdd vss

* ---------------------------------------------------------------------------
* Input stage, AC-coupled and self-biased
* ---------------------------------------------------------------------------
* 6/12 um gives a gain near 2 at 4 GHz, because its load is only the
* coupling capacitor into the next small stage; a smaller first stage has a
* gain near 1 and loses the CML swing at slow.
xc1     g1     in     cap_cmim w=10u l=10u                           $ 150 fF, 5x the stage's gate
xr1     g1     s1     vss         rppd w=0.5u l=15u                  $ 7.8 kohm, 1.2 ns with xc1
xm1n    s1     g1     vss    vss  sg13_lv_nmos w=6u  l=0.13u ng=6
xm1p    s1     g1     vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=6

* ---------------------------------------------------------------------------
* Second stage, recentred
* ---------------------------------------------------------------------------
xc2     g2     s1     cap_cmim w=8u l=8u                             $ 96 fF, 4x the stage's gate
xr2     g2     s2     vss         rppd w=0.5u l=15u                  $ 7.8 kohm
xm2n    s2     g2     vss    vss  sg13_lv_nmos w=4u  l=0.13u ng=4
xm2p    s2     g2     vdd    vdd  sg13_lv_pmos w=8u  l=0.13u ng=4

* ---------------------------------------------------------------------------
* Predriver
* ---------------------------------------------------------------------------
xm3n    s3     s2     vss    vss  sg13_lv_nmos w=8u  l=0.13u ng=8   $ fan-out 2 from s2
xm3p    s3     s2     vdd    vdd  sg13_lv_pmos w=16u l=0.13u ng=8

* ---------------------------------------------------------------------------
* Driver, recentred from its own output
* ---------------------------------------------------------------------------
* The feedback resistor holds the driver's gate at the mean of out, so the
* output stays centred on mid-rail even where the predriver's swing is
* partial (slow, above 8.7 GHz input). 14/28 um swings the 150 fF spine
* from 0.18 to 0.97 V at slow and rail to rail at tt.
xc4     g4     s3     cap_cmim w=15u l=15u                           $ 338 fF, 4x the driver's gate
xr4     g4     out    vss         rppd w=0.5u l=12u                  $ 6.2 kohm, 2.1 ns with xc4
xm4n    out    g4     vss    vss  sg13_lv_nmos w=14u l=0.13u ng=14
xm4p    out    g4     vdd    vdd  sg13_lv_pmos w=28u l=0.13u ng=14

* ---------------------------------------------------------------------------
* Skew trim
* ---------------------------------------------------------------------------
xct0    out    t0     cap_cmim w=1.9u l=1.9u
xct1    out    t1     cap_cmim w=2.7u l=2.7u
xct2    out    t2     cap_cmim w=3.8u l=3.8u
xct3    out    t3     cap_cmim w=5.4u l=5.4u
xms0    t0     trim0  vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xms1    t1     trim1  vss    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xms2    t2     trim2  vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=1
xms3    t3     trim3  vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Sensor tap
* ---------------------------------------------------------------------------
* Two stages, so the sensor sees the rising edge of out behind a fixed
* load; the second stage drives the sensor's input, about 30 fF. Under the
* kit's mismatch at tt (10 seeds, taps alone) the out-to-tap rising delay
* spreads 1.09 ps (1 sigma), 0.55 ps of it from threshold and current
* factor; the rest is the kit's draw of L (2 nm a device, whatever its
* area). Doubling both stages gives 0.62 ps for about 1.2 mW more over the
* four taps, so they stay at this size (review finding U3 asked 0.2 ps).
xmtan   ta     out    vss    vss  sg13_lv_nmos w=3u  l=0.13u ng=3
xmtap   ta     out    vdd    vdd  sg13_lv_pmos w=6u  l=0.13u ng=3
xmtbn   tap    ta     vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=2
xmtbp   tap    ta     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u ng=2

* ---------------------------------------------------------------------------
* Feedback buffer
* ---------------------------------------------------------------------------
* Every chain carries it, so the four phases load their CML stages and
* predrivers alike (review finding T4); only the I chain's fb is used. It
* hangs on s3 through its own recentring, so fb stays centred at slow up
* to 9.2 GHz input, and it drives the divide-by-16's clock input.
xcf     fg     s3     cap_cmim w=4u l=4u                             $ 24 fF
xrf     fg     fa     vss         rppd w=0.5u l=40u                  $ 21 kohm
xmfan   fa     fg     vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=2
xmfap   fa     fg     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u ng=2
xmfbn   fb     fa     vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=2
xmfbp   fb     fa     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u ng=2

.ends qpll_obuf
