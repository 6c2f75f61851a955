* -------------------------------------------------------------------------
* qpll_skew.sp  Rotating rising-edge quadrature skew sensor
* -------------------------------------------------------------------------

.subckt qpll_skew out_i out_q out_ib out_qb rot1 rot0 sel1 sel0 rst ck skew_hi vdd vss

* -------------------------------------------------------------------------
* Rotation decode
* -------------------------------------------------------------------------
xmr0b_p   rot0b  rot0   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmr0b_n   rot0b  rot0   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmr1b_p   rot1b  rot1   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmr1b_n   rot1b  rot1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* en0 = rot 0
xme0_p1   e0s    rot1   vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme0_p2   en0    rot0   e0s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme0_n1   en0    rot1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xme0_n2   en0    rot0   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
* en1 = rot 1
xme1_p1   e1s    rot1   vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme1_p2   en1    rot0b  e1s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme1_n1   en1    rot1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xme1_n2   en1    rot0b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
* en2 = rot 2
xme2_p1   e2s    rot1b  vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme2_p2   en2    rot0   e2s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme2_n1   en2    rot1b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xme2_n2   en2    rot0   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
* en3 = rot 3
xme3_p1   e3s    rot1b  vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme3_p2   en3    rot0b  e3s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xme3_n1   en3    rot1b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xme3_n2   en3    rot0b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmeb0_p   enb0   en0    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmeb0_n   enb0   en0    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmeb1_p   enb1   en1    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmeb1_n   enb1   en1    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmeb2_p   enb2   en2    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmeb2_n   enb2   en2    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmeb3_p   enb3   en3    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmeb3_n   enb3   en3    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* -------------------------------------------------------------------------
* Crossbar
* -------------------------------------------------------------------------
* In rotation r, fa(g) takes phase g+r and fb(g) phase g+r+1 (I, Q, Ib, Qb
* in that order). Each output has one switch to every fa and every fb, so
* in every rotation it drives exactly one first and one second input
* through an on switch and six off switches.
*
* The switch delay into a window input is set mostly by the junctions of
* the four switches on that node, not by the window's gate, so a wider
* switch buys little. At this size an output sees about 20 fF.

* window 0
xsa00_n  fa0   en0    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa00_p  fa0   enb0   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsa01_n  fa0   en1    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa01_p  fa0   enb1   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsa02_n  fa0   en2    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa02_p  fa0   enb2   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsa03_n  fa0   en3    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa03_p  fa0   enb3   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsb00_n  fb0   en0    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb00_p  fb0   enb0   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb01_n  fb0   en1    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb01_p  fb0   enb1   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsb02_n  fb0   en2    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb02_p  fb0   enb2   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsb03_n  fb0   en3    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb03_p  fb0   enb3   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u

* window 1
xsa10_n  fa1   en0    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa10_p  fa1   enb0   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsa11_n  fa1   en1    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa11_p  fa1   enb1   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsa12_n  fa1   en2    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa12_p  fa1   enb2   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsa13_n  fa1   en3    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa13_p  fa1   enb3   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb10_n  fb1   en0    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb10_p  fb1   enb0   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsb11_n  fb1   en1    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb11_p  fb1   enb1   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsb12_n  fb1   en2    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb12_p  fb1   enb2   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb13_n  fb1   en3    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb13_p  fb1   enb3   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u

* window 2
xsa20_n  fa2   en0    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa20_p  fa2   enb0   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsa21_n  fa2   en1    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa21_p  fa2   enb1   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsa22_n  fa2   en2    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa22_p  fa2   enb2   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsa23_n  fa2   en3    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa23_p  fa2   enb3   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb20_n  fb2   en0    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb20_p  fb2   enb0   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsb21_n  fb2   en1    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb21_p  fb2   enb1   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb22_n  fb2   en2    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb22_p  fb2   enb2   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb23_n  fb2   en3    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb23_p  fb2   enb3   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u

* window 3
xsa30_n  fa3   en0    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa30_p  fa3   enb0   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u
xsa31_n  fa3   en1    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa31_p  fa3   enb1   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsa32_n  fa3   en2    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa32_p  fa3   enb2   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsa33_n  fa3   en3    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsa33_p  fa3   enb3   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsb30_n  fb3   en0    out_i  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb30_p  fb3   enb0   out_i  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb31_n  fb3   en1    out_q  vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb31_p  fb3   enb1   out_q  vdd  sg13_lv_pmos w=1u    l=0.13u
xsb32_n  fb3   en2    out_ib vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb32_p  fb3   enb2   out_ib vdd  sg13_lv_pmos w=1u    l=0.13u
xsb33_n  fb3   en3    out_qb vss  sg13_lv_nmos w=0.5u  l=0.13u
xsb33_p  fb3   enb3   out_qb vdd  sg13_lv_pmos w=1u    l=0.13u

* -------------------------------------------------------------------------
* Edge windows
* -------------------------------------------------------------------------
* g is low while fa is high and fb is still low: from the rising edge of
* the first input to the rising edge of the second. Falling edges do not
* enter while both duties stay within 25% of half. fa and fb carry about
* the same gate area.

xmw0_ip   sb0    fb0    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw0_in   sb0    fb0    vss    vss  sg13_lv_nmos w=0.4u  l=0.13u
xmw0_pa   g0     fa0    vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u
xmw0_pb   g0     sb0    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw0_na   g0     fa0    gs0    vss  sg13_lv_nmos w=0.8u  l=0.13u
xmw0_nb   gs0    sb0    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u

xmw1_ip   sb1    fb1    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw1_in   sb1    fb1    vss    vss  sg13_lv_nmos w=0.4u  l=0.13u
xmw1_pa   g1     fa1    vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u
xmw1_pb   g1     sb1    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw1_na   g1     fa1    gs1    vss  sg13_lv_nmos w=0.8u  l=0.13u
xmw1_nb   gs1    sb1    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u

xmw2_ip   sb2    fb2    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw2_in   sb2    fb2    vss    vss  sg13_lv_nmos w=0.4u  l=0.13u
xmw2_pa   g2     fa2    vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u
xmw2_pb   g2     sb2    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw2_na   g2     fa2    gs2    vss  sg13_lv_nmos w=0.8u  l=0.13u
xmw2_nb   gs2    sb2    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u

xmw3_ip   sb3    fb3    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw3_in   sb3    fb3    vss    vss  sg13_lv_nmos w=0.4u  l=0.13u
xmw3_pa   g3     fa3    vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u
xmw3_pb   g3     sb3    vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u
xmw3_na   g3     fa3    gs3    vss  sg13_lv_nmos w=0.8u  l=0.13u
xmw3_nb   gs3    sb3    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u

* -------------------------------------------------------------------------
* Averaging filters
* -------------------------------------------------------------------------
* Two RC poles, and a third at the preamplifier's loads, average the 4 GHz
* windows. The window's own output resistance adds to the first.

xrf0a    g0     xf0    vss         rppd w=0.5u l=31u               $ 16 kohm
xcf0a    xf0    vss             cap_cmim w=5.7u l=5.7u            $ 49 fF, 0.8 ns
xrf0b    xf0    filt0  vss         rppd w=0.5u l=31u               $ 16 kohm
xcf0b    filt0  vss             cap_cmim w=3u l=3u                $ 14 fF and the input gate, 0.6 ns

xrf1a    g1     xf1    vss         rppd w=0.5u l=31u               $ 16 kohm
xcf1a    xf1    vss             cap_cmim w=5.7u l=5.7u            $ 49 fF, 0.8 ns
xrf1b    xf1    filt1  vss         rppd w=0.5u l=31u               $ 16 kohm
xcf1b    filt1  vss             cap_cmim w=3u l=3u                $ 14 fF and the input gate, 0.6 ns

xrf2a    g2     xf2    vss         rppd w=0.5u l=31u               $ 16 kohm
xcf2a    xf2    vss             cap_cmim w=5.7u l=5.7u            $ 49 fF, 0.8 ns
xrf2b    xf2    filt2  vss         rppd w=0.5u l=31u               $ 16 kohm
xcf2b    filt2  vss             cap_cmim w=3u l=3u                $ 14 fF and the input gate, 0.6 ns

xrf3a    g3     xf3    vss         rppd w=0.5u l=31u               $ 16 kohm
xcf3a    xf3    vss             cap_cmim w=5.7u l=5.7u            $ 49 fF, 0.8 ns
xrf3b    xf3    filt3  vss         rppd w=0.5u l=31u               $ 16 kohm
xcf3b    filt3  vss             cap_cmim w=3u l=3u                $ 14 fF and the input gate, 0.6 ns

* -------------------------------------------------------------------------
* Reset
* -------------------------------------------------------------------------
* While rst is high the second capacitors of the four filters are shorted
* to a common node, so the filters leave reset with no difference from the
* previous code, rotation or condition. The first capacitors are shorted
* only for the first half nanosecond of rst (eqp), which takes up the kick
* of a rotation change, and are then left to their windows. At release
* each first capacitor already carries its own 4 GHz waveform and the new
* level. Shorted up to release, they started 15 to 19 mV off their
* waveforms, with a sign that turns with rotation 2, and at slow the
* decision 4 ns later still held 1 to 3 mV of it. The equalizing switches
* must hold the nodes against the running windows: at 0.6 um they left
* 6 mV of condition A's difference at release.
xmrb_p    rstb   rst    vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmrb_n    rstb   rst    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u
xmri_p    rsti   rstb   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u
xmri_n    rsti   rstb   vss    vss  sg13_lv_nmos w=2u    l=0.13u
xmrj_p    rstbi  rsti   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u
xmrj_n    rstbi  rsti   vss    vss  sg13_lv_nmos w=2u    l=0.13u

* first-capacitor pulse, eqp = rst and not rst delayed
xrd       rstb   rdn    vss         rppd w=0.5u l=38u               $ 20 kohm
xcd       rdn    vss            cap_cmim w=5u l=5u                $ 37 fF, about 0.5 ns of pulse
xmrd_p    rdl    rdn    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmrd_n    rdl    rdn    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmpa_p1   pas    rstb   vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmpa_p2   eqp    rdl    pas    vdd  sg13_lv_pmos w=2u    l=0.13u
xmpa_n1   eqp    rstb   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmpa_n2   eqp    rdl    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmpb_p    eqpb   eqp    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_n    eqpb   eqp    vss    vss  sg13_lv_nmos w=1u    l=0.13u

xmqa0_n   xf0    eqp    eqa    vss  sg13_lv_nmos w=3u    l=0.13u
xmqa0_p   xf0    eqpb   eqa    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqb0_n   filt0  rsti   eqb    vss  sg13_lv_nmos w=3u    l=0.13u
xmqb0_p   filt0  rstbi  eqb    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqa1_n   xf1    eqp    eqa    vss  sg13_lv_nmos w=3u    l=0.13u
xmqa1_p   xf1    eqpb   eqa    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqb1_n   filt1  rsti   eqb    vss  sg13_lv_nmos w=3u    l=0.13u
xmqb1_p   filt1  rstbi  eqb    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqa2_n   xf2    eqp    eqa    vss  sg13_lv_nmos w=3u    l=0.13u
xmqa2_p   xf2    eqpb   eqa    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqb2_n   filt2  rsti   eqb    vss  sg13_lv_nmos w=3u    l=0.13u
xmqb2_p   filt2  rstbi  eqb    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqa3_n   xf3    eqp    eqa    vss  sg13_lv_nmos w=3u    l=0.13u
xmqa3_p   xf3    eqpb   eqa    vdd  sg13_lv_pmos w=3u    l=0.13u
xmqb3_n   filt3  rsti   eqb    vss  sg13_lv_nmos w=3u    l=0.13u
xmqb3_p   filt3  rstbi  eqb    vdd  sg13_lv_pmos w=3u    l=0.13u

* -------------------------------------------------------------------------
* Condition mux and preamplifier
* -------------------------------------------------------------------------
* Every filter drives the gate of its own input device, and the mux steers
* that device's current to the plus or the minus load through a cascode
* switch, so each filter sees the same load in every condition and no
* filter is tied to another. sel must change only while rst is high: a
* change of the steering without a reset moved the preamplifier's output
* by about 17 mV, and that took over a nanosecond to die out.
*
*   sel   plus        minus
*   0     V0 + V1     V2 + V3     A
*   1     V1 + V2     V3 + V0     B
*   2, 3  V0 + V2     V1 + V3     C
*
* A plus device pulls opm down, so opp - opm follows plus - minus. The
* loads also keep the comparator's kickback off the filters: with the
* StrongARM on the summed filter levels, every decision moved its inputs
* by 200 mV. The input devices' offsets keep their sign in the two passes
* of a code and cancel.
xms0b_p   sel0b  sel0   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xms0b_n   sel0b  sel0   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xms1b_p   sel1b  sel1   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xms1b_n   sel1b  sel1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* sela = condition A, selb = condition B
xmsa_p1   sas    sel1   vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmsa_p2   sela   sel0   sas    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmsa_n1   sela   sel1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmsa_n2   sela   sel0   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmsb_p1   sbs    sel1   vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmsb_p2   selb   sel0b  sbs    vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmsb_n1   selb   sel1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmsb_n2   selb   sel0b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmsab_p   selab  sela   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmsab_n   selab  sela   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmsbb_p   selbb  selb   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmsbb_n   selbb  selb   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* input devices
xmp_in0   d0     filt0  ps     vss  sg13_lv_nmos w=4u    l=1u
xmp_in1   d1     filt1  ps     vss  sg13_lv_nmos w=4u    l=1u
xmp_in2   d2     filt2  ps     vss  sg13_lv_nmos w=4u    l=1u
xmp_in3   d3     filt3  ps     vss  sg13_lv_nmos w=4u    l=1u
xrp_t     ps     vss    vss         rppd w=0.5u l=14u               $ 7.3 kohm

* filter 0: minus in B
xmx0p     opm    selbb  d0     vss  sg13_lv_nmos w=2u    l=0.13u
xmx0m     opp    selb   d0     vss  sg13_lv_nmos w=2u    l=0.13u
* filter 1: minus in C
xmx1p     opm    sel1b  d1     vss  sg13_lv_nmos w=2u    l=0.13u
xmx1m     opp    sel1   d1     vss  sg13_lv_nmos w=2u    l=0.13u
* filter 2: minus in A
xmx2p     opm    selab  d2     vss  sg13_lv_nmos w=2u    l=0.13u
xmx2m     opp    sela   d2     vss  sg13_lv_nmos w=2u    l=0.13u
* filter 3: always minus
xmx3p     opm    vss    d3     vss  sg13_lv_nmos w=2u    l=0.13u
xmx3m     opp    vdd    d3     vss  sg13_lv_nmos w=2u    l=0.13u

xrp_lm    vdd    opm    vss         rppd w=0.5u l=19u               $ 10 kohm
xrp_lp    vdd    opp    vss         rppd w=0.5u l=19u

* The 4 GHz ripple left at opp - opm was 5 mV peak to peak, as large as a
* one-LSB input, and it sat at a fixed phase of ck, so it acted as an
* offset of its own in each condition and rotation. These capacitors take
* it to about 1 mV and leave a 0.4 ns pole, far faster than the filters.
xcp_m     opm    vss            cap_cmim w=5.2u l=5.2u            $ 40 fF
xcp_p     opp    vss            cap_cmim w=5.2u l=5.2u

* -------------------------------------------------------------------------
* Clock gate
* -------------------------------------------------------------------------
* ck is gated off while rst is high, so no decision is taken during the
* reset. The gate's enable is latched while ck is low: at the top level rst
* falls just after a rising edge of ck, and an ungated release would fire
* the comparator on inputs that were equalized a moment before. The first
* decision is therefore on the next rising edge of ck.
xmckb_p   ckb    ck     vdd    vdd  sg13_lv_pmos w=3u    l=0.13u   $ drives the gate's 8u pmos
xmckb_n   ckb    ck     vss    vss  sg13_lv_nmos w=1.5u  l=0.13u
xmgl_n    rstb   ckb    gl     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmgl_p    rstb   ck     gl     vdd  sg13_lv_pmos w=1u    l=0.13u
xmgi_p    glb    gl     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmgi_n    glb    gl     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xmgk_p    gl     glb    vdd    vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
xmgk_n    gl     glb    vss    vss  sg13_lv_nmos w=0.15u l=1u
xmck_p1   cks    glb    vdd    vdd  sg13_lv_pmos w=8u    l=0.13u   $ ckg rises within 0.1 ns at slow
xmck_p2   ckg    ckb    cks    vdd  sg13_lv_pmos w=8u    l=0.13u
xmck_n1   ckg    glb    vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmck_n2   ckg    ckb    vss    vss  sg13_lv_nmos w=1u    l=0.13u

* -------------------------------------------------------------------------
* StrongARM comparator
* -------------------------------------------------------------------------
* opp rises with plus, so it drives the side whose node son falls first,
* which sets skew_hi. The inner nodes are reset as well, so that every
* decision starts from the same state. The input pair is short so that
* the latch gets its current at slow: with 0.4 um devices a 1 mV input
* took 0.9 ns to reach the output latch there, and ck fell first.
xmc_tail  ctail  ckg    vss    vss  sg13_lv_nmos w=6u    l=0.13u
xmc_in1   cn1    opp    ctail  vss  sg13_lv_nmos w=4u    l=0.2u    $ offset cancels over a code's two passes
xmc_in2   cn2    opm    ctail  vss  sg13_lv_nmos w=4u    l=0.2u
xmc_n1    son    sop    cn1    vss  sg13_lv_nmos w=3u    l=0.13u
xmc_n2    sop    son    cn2    vss  sg13_lv_nmos w=3u    l=0.13u
xmc_p1    son    sop    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmc_p2    sop    son    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmc_r1    son    ckg    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmc_r2    sop    ckg    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmc_r3    cn1    ckg    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmc_r4    cn2    ckg    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* -------------------------------------------------------------------------
* Output latch
* -------------------------------------------------------------------------
* Inverters keep the latch off the comparator nodes, so that the held
* state does not load one side of the next decision. A set-reset latch of
* nand gates straight on son and sop loaded them by the held state and
* kept its old value for inputs up to 2 mV.
xmis_p    ns     son    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmis_n    ns     son    vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmir_p    nr     sop    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmir_n    nr     sop    vss    vss  sg13_lv_nmos w=1u    l=0.13u

xml_s     hib     ns      vss  vss  sg13_lv_nmos w=2u    l=0.13u   $ overrides the 0.5u pmos
xml_r     skew_hi nr      vss  vss  sg13_lv_nmos w=2u    l=0.13u
xml1_p    skew_hi hib     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xml1_n    skew_hi hib     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xml2_p    hib     skew_hi vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xml2_n    hib     skew_hi vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* -------------------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------------------
cw_fa0     fa0     vss 1f
cw_fb0     fb0     vss 1f
cw_g0      g0      vss 1f
cw_filt0   filt0   vss 1f
cw_fa1     fa1     vss 1f
cw_fb1     fb1     vss 1f
cw_g1      g1      vss 1f
cw_filt1   filt1   vss 1f
cw_fa2     fa2     vss 1f
cw_fb2     fb2     vss 1f
cw_g2      g2      vss 1f
cw_filt2   filt2   vss 1f
cw_fa3     fa3     vss 1f
cw_fb3     fb3     vss 1f
cw_g3      g3      vss 1f
cw_filt3   filt3   vss 1f
cw_eqa     eqa     vss 2f
cw_eqb     eqb     vss 2f
cw_ckg     ckg     vss 1f
cw_opp     opp     vss 1f
cw_opm     opm     vss 1f
cw_skew_hi skew_hi vss 2f

.ends qpll_skew
