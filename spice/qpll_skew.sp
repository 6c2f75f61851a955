* -------------------------------------------------------------------------
* qpll_skew.sp  Rising-edge quadrature skew sensor
* -------------------------------------------------------------------------

.subckt qpll_skew i q ib rst chop ck skew_hi vdd vss

* -------------------------------------------------------------------------
* Chop select
* -------------------------------------------------------------------------
* chop=1 takes Q and Ib in place of I and Q. That pair is also 90 degrees
* apart on rising edges, but a late Q shortens its spacing, so every offset
* behind the switches changes sign against the skew. skew_hi then reads
* "Ib lags Q" and the controller inverts it for that pass.
xmchb_p   chopb chop  vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmchb_n   chopb chop  vss  vss sg13_lv_nmos w=1u   l=0.13u
xmchd_p   chopd chopb vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmchd_n   chopd chopb vss  vss sg13_lv_nmos w=1u   l=0.13u
xcchb     chopb vss   cap_cmim w=6u l=6u
xcchd     chopd vss   cap_cmim w=6u l=6u

xmsa0_n   i    chopb ca   vss sg13_lv_nmos w=2u   l=0.13u
xmsa0_p   i    chopd ca   vdd sg13_lv_pmos w=3u   l=0.13u
xmsa1_n   q    chopd ca   vss sg13_lv_nmos w=2u   l=0.13u
xmsa1_p   q    chopb ca   vdd sg13_lv_pmos w=3u   l=0.13u

xmsb0_n   q    chopb cb   vss sg13_lv_nmos w=2u   l=0.13u
xmsb0_p   q    chopd cb   vdd sg13_lv_pmos w=3u   l=0.13u
xmsb1_n   ib   chopd cb   vss sg13_lv_nmos w=2u   l=0.13u
xmsb1_p   ib   chopb cb   vdd sg13_lv_pmos w=3u   l=0.13u

* -------------------------------------------------------------------------
* Reset retiming on ib
* -------------------------------------------------------------------------
* One inverting TSPC flop. rstn rises just after a rising edge of Ib, half
* a period before the next edge of I, so the first input of either chop
* setting always toggles first.
xmr_p1    rxa  rst  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmr_p2    rx   ib   rxa  vdd sg13_lv_pmos w=1u   l=0.13u
xmr_n1    rx   rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmr_p3    ry   ib   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xmr_n2    ry   rx   ryb  vss sg13_lv_nmos w=1u   l=0.13u
xmr_n3    ryb  ib   vss  vss sg13_lv_nmos w=1u   l=0.13u
xmr_p4    rstn ry   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmr_n4    rstn ib   rzb  vss sg13_lv_nmos w=1u   l=0.13u
xmr_n5    rzb  ry   vss  vss sg13_lv_nmos w=1u   l=0.13u
xcrstn    rstn vss  cap_cmim w=6u l=6u

* -------------------------------------------------------------------------
* Toggle flops
* -------------------------------------------------------------------------
* Reset holds the first stage high, so the output sits high and the first
* clock edge after release pulls it low. The reset PMOS must win against
* the first-stage NMOS, which is kept narrow.
xmta_p1   tax1 ta   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmta_p2   tax  ca   tax1 vdd sg13_lv_pmos w=2u   l=0.13u
xmta_n1   tax  ta   vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmta_rst  tax  rstn vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
xmta_p3   tay  ca   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmta_n2   tay  tax  tay1 vss sg13_lv_nmos w=3u   l=0.13u
xmta_n3   tay1 ca   vss  vss sg13_lv_nmos w=3u   l=0.13u
xmta_p4   ta   tay  vdd  vdd sg13_lv_pmos w=4u   l=0.13u
xmta_n4   ta   ca   tan1 vss sg13_lv_nmos w=2.5u l=0.13u
xmta_n5   tan1 tay  vss  vss sg13_lv_nmos w=2.5u l=0.13u

xmtb_p1   tbx1 tb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xmtb_p2   tbx  cb   tbx1 vdd sg13_lv_pmos w=2u   l=0.13u
xmtb_n1   tbx  tb   vss  vss sg13_lv_nmos w=0.5u l=0.13u
xmtb_rst  tbx  rstn vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
xmtb_p3   tby  cb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmtb_n2   tby  tbx  tby1 vss sg13_lv_nmos w=3u   l=0.13u
xmtb_n3   tby1 cb   vss  vss sg13_lv_nmos w=3u   l=0.13u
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
* their clocks are low, so each is buffered before the gates.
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
* swing to vdd, so a divider from the same vdd is the reference. The gates
* stretch the high time by about 3.6 ps, which a 63.1 percent divider
* takes out ahead of the chop. The reference is a replica of the filter
* (divider of 20 kohm source resistance, then the same second pole). With
* a plain divider the kick of each ck edge decayed at a different rate on
* the two inputs and left a few millivolts of offset at the next decision.
xrf1a     na   xf1  vss rppd w=0.5u l=78u
xrf1b     orr  xf1  vss rppd w=0.5u l=78u
xcf1      xf1  vss  cap_cmim w=8.1u l=8.1u
xrf2      xf1  filt vss rppd w=0.5u l=78u
xcf2      filt vss  cap_cmim w=5.8u l=5.8u

xrd_top   vdd  xd1  vss rppd w=0.5u l=61u
xrd_bot   xd1  vss  vss rppd w=0.5u l=104.4u
xcd1      xd1  vss  cap_cmim w=8.1u l=8.1u
xrd2      xd1  ref  vss rppd w=0.5u l=78u
xcd2      ref  vss  cap_cmim w=5.8u l=5.8u

* -------------------------------------------------------------------------
* StrongARM comparator
* -------------------------------------------------------------------------
* The inner nodes recharge through the cross-coupled NMOS while ck is low,
* so they need no reset devices of their own.
xmc_tail  ctail ck  vss   vss sg13_lv_nmos w=3u   l=0.13u
xmc_in1   cd1  filt ctail vss sg13_lv_nmos w=2u   l=0.13u
xmc_in2   cd2  ref  ctail vss sg13_lv_nmos w=2u   l=0.13u
xmc_n1    son  sop  cd1   vss sg13_lv_nmos w=1u   l=0.13u
xmc_n2    sop  son  cd2   vss sg13_lv_nmos w=1u   l=0.13u
xmc_p1    son  sop  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmc_p2    sop  son  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmc_r1    son  ck   vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmc_r2    sop  ck   vdd   vdd sg13_lv_pmos w=1u   l=0.13u

* -------------------------------------------------------------------------
* Output latch
* -------------------------------------------------------------------------
* Inverters keep the latch off the comparator nodes. A set device hung
* straight on son or sop loads it by an amount that depends on the held
* state, which made every decision flip the one before.
xmis_p    ns   son  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xmis_n    ns   son  vss  vss sg13_lv_nmos w=0.4u l=0.13u
xmir_p    nr   sop  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xmir_n    nr   sop  vss  vss sg13_lv_nmos w=0.4u l=0.13u

xml_s     hib     ns   vss  vss sg13_lv_nmos w=1u   l=0.13u
xml_r     skew_hi nr   vss  vss sg13_lv_nmos w=1u   l=0.13u
xml1_p    skew_hi hib  vdd  vdd sg13_lv_pmos w=0.3u l=0.5u
xml1_n    skew_hi hib  vss  vss sg13_lv_nmos w=0.3u l=0.5u
xml2_p    hib skew_hi  vdd  vdd sg13_lv_pmos w=0.3u l=0.5u
xml2_n    hib skew_hi  vss  vss sg13_lv_nmos w=0.3u l=0.5u

* -------------------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------------------
cw_ca     ca      vss 2f
cw_cb     cb      vss 2f
cw_rstn   rstn    vss 2f
cw_ta     tai     vss 1f
cw_tb     tbi     vss 1f
cw_na     na      vss 1f
cw_orr    orr     vss 1f
cw_filt   filt    vss 2f
cw_ref    ref     vss 2f
cw_out    skew_hi vss 2f

.ends qpll_skew
