* -------------------------------------------------------------------------
* qpll_skew.sp  Rising-edge quadrature skew sensor
* -------------------------------------------------------------------------

.subckt qpll_skew i q ib rst chop ck skew_hi vdd vss

* -------------------------------------------------------------------------
* Chop select
* -------------------------------------------------------------------------
* chop=1 takes Q and Ib in place of I and Q. That pair is also 90 degrees
* apart on rising edges, but a late Q pair shortens its spacing, so every
* offset behind the switches changes sign against the skew. skew_hi then
* reads "Ib lags Q" and the controller inverts it for that pass. chopb is
* driven hard and decoupled because the switch channels couple each phase
* into it, which moved one path's delay against the other by 10 ps.
xmchop_p  chopb chop vdd vdd sg13_lv_pmos w=2u   l=0.13u
xmchop_n  chopb chop vss vss sg13_lv_nmos w=1u   l=0.13u
xcchop    chopb vss cap_cmim w=8u l=8u

xmsa0_n   i    chopb ca   vss sg13_lv_nmos w=3u   l=0.13u
xmsa0_p   i    chop  ca   vdd sg13_lv_pmos w=4.5u l=0.13u
xmsa1_n   q    chop  ca   vss sg13_lv_nmos w=3u   l=0.13u
xmsa1_p   q    chopb ca   vdd sg13_lv_pmos w=4.5u l=0.13u

xmsb0_n   q    chopb cb   vss sg13_lv_nmos w=3u   l=0.13u
xmsb0_p   q    chop  cb   vdd sg13_lv_pmos w=4.5u l=0.13u
xmsb1_n   ib   chop  cb   vss sg13_lv_nmos w=3u   l=0.13u
xmsb1_p   ib   chopb cb   vdd sg13_lv_pmos w=4.5u l=0.13u

* -------------------------------------------------------------------------
* Reset retiming on ib
* -------------------------------------------------------------------------
* Two TSPC flops, each inverting, so rsync follows rst. The release
* lands just after a rising edge of Ib, 125 ps before the next edge of I,
* and the first input of either chop setting always toggles first.
xmr1_p1   r1a  rst  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmr1_p2   r1x  ib   r1a  vdd sg13_lv_pmos w=1u   l=0.13u
xmr1_n1   r1x  rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmr1_p3   r1y  ib   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xmr1_n2   r1y  r1x  r1b  vss sg13_lv_nmos w=1u   l=0.13u
xmr1_n3   r1b  ib   vss  vss sg13_lv_nmos w=1u   l=0.13u
xmr1_p4   r1   r1y  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmr1_n4   r1   ib   r1c  vss sg13_lv_nmos w=1u   l=0.13u
xmr1_n5   r1c  r1y  vss  vss sg13_lv_nmos w=1u   l=0.13u

xmr2_p1   r2a  r1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmr2_p2   r2x  ib   r2a  vdd sg13_lv_pmos w=1u   l=0.13u
xmr2_n1   r2x  r1   vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmr2_p3   r2y  ib   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xmr2_n2   r2y  r2x  r2b  vss sg13_lv_nmos w=1u   l=0.13u
xmr2_n3   r2b  ib   vss  vss sg13_lv_nmos w=1u   l=0.13u
xmr2_p4   rsync r2y vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmr2_n4   rsync ib  r2c  vss sg13_lv_nmos w=1u   l=0.13u
xmr2_n5   r2c  r2y  vss  vss sg13_lv_nmos w=1u   l=0.13u

* -------------------------------------------------------------------------
* Toggle flops
* -------------------------------------------------------------------------
* Reset pulls the precharged node low and holds the output high. The
* reset device must win against the precharge PMOS, which is kept small.
xmta_p1   tax1 ta   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmta_p2   tax  ca   tax1 vdd sg13_lv_pmos w=2u   l=0.13u
xmta_n1   tax  ta   vss  vss sg13_lv_nmos w=1u   l=0.13u
xmta_p3   tay  ca   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmta_n2   tay  tax  tay1 vss sg13_lv_nmos w=3u   l=0.13u
xmta_n3   tay1 ca   vss  vss sg13_lv_nmos w=3u   l=0.13u
xmta_rst  tay  rsync vss vss sg13_lv_nmos w=1.5u l=0.13u
xmta_p4   ta   tay  vdd  vdd sg13_lv_pmos w=4u   l=0.13u
xmta_n4   ta   ca   tan1 vss sg13_lv_nmos w=2.5u l=0.13u
xmta_n5   tan1 tay  vss  vss sg13_lv_nmos w=2.5u l=0.13u

xmtb_p1   tbx1 tb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmtb_p2   tbx  cb   tbx1 vdd sg13_lv_pmos w=2u   l=0.13u
xmtb_n1   tbx  tb   vss  vss sg13_lv_nmos w=1u   l=0.13u
xmtb_p3   tby  cb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmtb_n2   tby  tbx  tby1 vss sg13_lv_nmos w=3u   l=0.13u
xmtb_n3   tby1 cb   vss  vss sg13_lv_nmos w=3u   l=0.13u
xmtb_rst  tby  rsync vss vss sg13_lv_nmos w=1.5u l=0.13u
xmtb_p4   tb   tby  vdd  vdd sg13_lv_pmos w=4u   l=0.13u
xmtb_n4   tb   cb   tbn1 vss sg13_lv_nmos w=2.5u l=0.13u
xmtb_n5   tbn1 tby  vss  vss sg13_lv_nmos w=2.5u l=0.13u

* -------------------------------------------------------------------------
* Split XOR
* -------------------------------------------------------------------------
* The XOR of the toggles is built as two halves that the filter adds: the
* NAND is low while both toggles are high, the OR while both are low. Each
* half carries 187.5 ps pulses at 2 GHz, where one XOR output would need
* clean 62.5 ps pulses. The halves take opposite toggle edges, so the rise
* and fall delays of the toggles cancel. The toggle outputs float while
* their clocks are low, so each is buffered before the gates, whose stacks
* would otherwise couple one toggle into the other.
xmba_p    tai  ta   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmba_n    tai  ta   vss  vss sg13_lv_nmos w=1u   l=0.13u
xmbb_p    tbi  tb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmbb_n    tbi  tb   vss  vss sg13_lv_nmos w=1u   l=0.13u

xmna_n1   na   tai  nan  vss sg13_lv_nmos w=1.5u l=0.13u
xmna_n2   nan  tbi  vss  vss sg13_lv_nmos w=1.5u l=0.13u
xmna_p1   na   tai  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
xmna_p2   na   tbi  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u

xmno_p1   nop  tai  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
xmno_p2   no   tbi  nop  vdd sg13_lv_pmos w=1.5u l=0.13u
xmno_n1   no   tai  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmno_n2   no   tbi  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmor_p    orr  no   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmor_n    orr  no   vss  vss sg13_lv_nmos w=1.5u l=0.13u

* -------------------------------------------------------------------------
* Averaging filter and reference
* -------------------------------------------------------------------------
* At quadrature the summed halves are high 62.5 percent of the time and
* swing to vdd, so a 5:3 divider of unit resistors from the same vdd is
* the reference. Its node carries the filter's output capacitance to keep
* the comparator kickback common mode.
xrf1a     na   xf1  vss rppd w=0.5u l=78u
xrf1b     orr  xf1  vss rppd w=0.5u l=78u
xcf1      xf1  vss  cap_cmim w=8.1u l=8.1u
xrf2      xf1  filt vss rppd w=0.5u l=78u
xcf2      filt vss  cap_cmim w=5.8u l=5.8u

xrd1      vdd  rd1  vss rppd w=0.5u l=39u
xrd2      rd1  rd2  vss rppd w=0.5u l=39u
xrd3      rd2  ref  vss rppd w=0.5u l=39u
xrd4      ref  rd4  vss rppd w=0.5u l=39u
xrd5      rd4  rd5  vss rppd w=0.5u l=39u
xrd6      rd5  rd6  vss rppd w=0.5u l=39u
xrd7      rd6  rd7  vss rppd w=0.5u l=39u
xrd8      rd7  vss  vss rppd w=0.5u l=39u
xcd       ref  vss  cap_cmim w=5.8u l=5.8u

* -------------------------------------------------------------------------
* StrongARM comparator
* -------------------------------------------------------------------------
xmc_tail  ctail ck  vss   vss sg13_lv_nmos w=2u   l=0.13u
xmc_in1   cd1  filt ctail vss sg13_lv_nmos w=0.5u   l=0.13u
xmc_in2   cd2  ref  ctail vss sg13_lv_nmos w=0.5u   l=0.13u
xmc_n1    son  sop  cd1   vss sg13_lv_nmos w=1u   l=0.13u
xmc_n2    sop  son  cd2   vss sg13_lv_nmos w=1u   l=0.13u
xmc_p1    son  sop  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmc_p2    sop  son  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmc_r1    son  ck   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
xmc_r2    sop  ck   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
xmc_r3    cd1  ck   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
xmc_r4    cd2  ck   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u

* -------------------------------------------------------------------------
* Output latch
* -------------------------------------------------------------------------
* son falls when the filter sits above the reference, that is when the
* second chopped input lags.
xml1_p1   skew_hi son  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xml1_p2   skew_hi hib  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xml1_n1   skew_hi son  ml1  vss sg13_lv_nmos w=1u   l=0.13u
xml1_n2   ml1  hib  vss  vss sg13_lv_nmos w=1u   l=0.13u
xml2_p1   hib  sop  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xml2_p2   hib  skew_hi vdd vdd sg13_lv_pmos w=1u  l=0.13u
xml2_n1   hib  sop  ml2  vss sg13_lv_nmos w=1u   l=0.13u
xml2_n2   ml2  skew_hi vss vss sg13_lv_nmos w=1u  l=0.13u

* -------------------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------------------
cw_ca     ca      vss 2f
cw_cb     cb      vss 2f
cw_rsync  rsync   vss 2f
cw_ta     tai     vss 1f
cw_tb     tbi     vss 1f
cw_na     na      vss 1f
cw_orr    orr     vss 1f
cw_filt   filt    vss 2f
cw_ref    ref     vss 2f
cw_out    skew_hi vss 2f

.ends qpll_skew
