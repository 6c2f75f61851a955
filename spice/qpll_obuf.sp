* -------------------------------------------------------------------------
* qpll_obuf.sp  CML-to-CMOS clock buffer with skew trim
* -------------------------------------------------------------------------

.subckt qpll_obuf inp inn out trim3 trim2 trim1 trim0 vdd vss

* ---------------------------------------------------------------------------
* Differential preamplifier
* ---------------------------------------------------------------------------
* Both divider phases drive one pair, so each CML output sees the same gate
* load whichever way the five buffers are wired, and the full differential
* swing is used. The tail is a resistor because the buffer has no bias pin.
xm1     pa     inp    tail   vss  sg13_lv_nmos w=6u   l=0.13u ng=3
xm2     pb     inn    tail   vss  sg13_lv_nmos w=6u   l=0.13u ng=3
xr1     vdd    pa     vss         rppd w=1u l=4u                   $ 1 kohm, 0.5 V swing
xr2     vdd    pb     vss         rppd w=1u l=4u
xrt     tail   vss    vss         rppd w=1u l=1.6u                 $ 0.6 mA at tt

* ---------------------------------------------------------------------------
* Self-biased gain stages
* ---------------------------------------------------------------------------
* Every inverter uses 1 um NMOS and 2 um PMOS per finger, so all stages share
* one trip point and the DC-coupled chain stays centred.
xca     pa     a      cap_cmim w=6u l=6u
xrfa    a      s1     vss         rppd w=0.5u l=80u                $ 40 kohm
xm3n    s1     a      vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xm3p    s1     a      vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xm4n    s2     s1     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xm4p    s2     s1     vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xm5n    s3     s2     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xm5p    s3     s2     vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------------------
* Recentred driver
* ---------------------------------------------------------------------------
* The mid-chain swing drifts off the trip point as the stages clip unevenly.
* A second coupling cap with its own feedback resistor restores the mean
* before the last two stages, which sets the duty cycle.
xcg     s3     g      cap_cmim w=5u l=5u
xrfg    g      s4     vss         rppd w=0.5u l=30u                $ 15 kohm, settles in about 1 ns
xm6n    s4     g      vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2
xm6p    s4     g      vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xm7n    out    s4     vss    vss  sg13_lv_nmos w=12u  l=0.13u ng=6  $ 150 fF spine load
xm7p    out    s4     vdd    vdd  sg13_lv_pmos w=24u  l=0.13u ng=6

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
* Wire loads
* ---------------------------------------------------------------------------
cw_pa   pa     vss    2f
cw_pb   pb     vss    2f
cw_a    a      vss    1f
cw_s1   s1     vss    2f
cw_s2   s2     vss    2f
cw_s3   s3     vss    2f
cw_g    g      vss    1f
cw_s4   s4     vss    2f
cw_out  out    vss    5f

.ends qpll_obuf
