* -------------------------------------------------------------------------
* qpll_skew.sp  Rising-edge quadrature skew sensor
* -------------------------------------------------------------------------

.subckt qpll_skew ti tq tib tqb rst chop ck skew_hi vdd vss

* -------------------------------------------------------------------------
* Chop select
* -------------------------------------------------------------------------
* Path 1 measures the rising-edge spacing from I to Q and path 2 from Q
* to Ib, and skew_hi is high when path 1's spacing is the longer. Chop
* swaps the inputs of the two paths, so path 1 then measures Q to Ib,
* skew_hi reads "Q early" and the controller inverts it. Every offset
* behind the switches changes sign against the skew.
*
* Each tap has four transmission gates, two of them on in each chop
* state. In both states I, Q and Ib each drive one first input and one
* second input, real or dummy, so their loads are equal and do not move
* with chop. Qb carries the same switches into gate capacitance of the
* same area that does not switch, which saves about 180 uW; its edge is
* never measured.
xmchb_p   chopb chop  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmchb_n   chopb chop  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmchd_p   chopd chopb vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmchd_n   chopd chopb vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xcchb     chopb vss         cap_cmim w=4u l=4u
xcchd     chopd vss         cap_cmim w=4u l=4u

* path 1 first: ti at chop 0, tq at chop 1
xs1a0_n   c1a   chopb ti    vss  sg13_lv_nmos w=2u    l=0.13u
xs1a0_p   c1a   chopd ti    vdd  sg13_lv_pmos w=4u    l=0.13u
xs1a1_n   c1a   chopd tq    vss  sg13_lv_nmos w=2u    l=0.13u
xs1a1_p   c1a   chopb tq    vdd  sg13_lv_pmos w=4u    l=0.13u

* path 1 second: tq at chop 0, tib at chop 1
xs1b0_n   c1b   chopb tq    vss  sg13_lv_nmos w=2u    l=0.13u
xs1b0_p   c1b   chopd tq    vdd  sg13_lv_pmos w=4u    l=0.13u
xs1b1_n   c1b   chopd tib   vss  sg13_lv_nmos w=2u    l=0.13u
xs1b1_p   c1b   chopb tib   vdd  sg13_lv_pmos w=4u    l=0.13u

* path 2 first: tq at chop 0, ti at chop 1
xs2a0_n   c2a   chopb tq    vss  sg13_lv_nmos w=2u    l=0.13u
xs2a0_p   c2a   chopd tq    vdd  sg13_lv_pmos w=4u    l=0.13u
xs2a1_n   c2a   chopd ti    vss  sg13_lv_nmos w=2u    l=0.13u
xs2a1_p   c2a   chopb ti    vdd  sg13_lv_pmos w=4u    l=0.13u

* path 2 second: tib at chop 0, tq at chop 1
xs2b0_n   c2b   chopb tib   vss  sg13_lv_nmos w=2u    l=0.13u
xs2b0_p   c2b   chopd tib   vdd  sg13_lv_pmos w=4u    l=0.13u
xs2b1_n   c2b   chopd tq    vss  sg13_lv_nmos w=2u    l=0.13u
xs2b1_p   c2b   chopb tq    vdd  sg13_lv_pmos w=4u    l=0.13u

* dummy second input on ti, dummy first input on tib
xsd10_n   cd1   chopb ti    vss  sg13_lv_nmos w=2u    l=0.13u
xsd10_p   cd1   chopd ti    vdd  sg13_lv_pmos w=4u    l=0.13u
xsd11_n   cd1   chopd ti    vss  sg13_lv_nmos w=2u    l=0.13u
xsd11_p   cd1   chopb ti    vdd  sg13_lv_pmos w=4u    l=0.13u
xsd20_n   cd2   chopb tib   vss  sg13_lv_nmos w=2u    l=0.13u
xsd20_p   cd2   chopd tib   vdd  sg13_lv_pmos w=4u    l=0.13u
xsd21_n   cd2   chopd tib   vss  sg13_lv_nmos w=2u    l=0.13u
xsd21_p   cd2   chopb tib   vdd  sg13_lv_pmos w=4u    l=0.13u

* loads on tqb
xsd30_n   cd3   chopb tqb   vss  sg13_lv_nmos w=2u    l=0.13u
xsd30_p   cd3   chopd tqb   vdd  sg13_lv_pmos w=4u    l=0.13u
xsd31_n   cd3   chopd tqb   vss  sg13_lv_nmos w=2u    l=0.13u
xsd31_p   cd3   chopb tqb   vdd  sg13_lv_pmos w=4u    l=0.13u
xsd40_n   cd4   chopb tqb   vss  sg13_lv_nmos w=2u    l=0.13u
xsd40_p   cd4   chopd tqb   vdd  sg13_lv_pmos w=4u    l=0.13u
xsd41_n   cd4   chopd tqb   vss  sg13_lv_nmos w=2u    l=0.13u
xsd41_p   cd4   chopb tqb   vdd  sg13_lv_pmos w=4u    l=0.13u

* -------------------------------------------------------------------------
* Edge gates
* -------------------------------------------------------------------------
* Each path's NAND is low from the rising edge of its first input to the
* rising edge of its second (first high, second still low), so its low
* time is the rising-edge spacing alone. Neither falling edge enters
* while the duty cycles stay within 25 percent of half, and the gates
* hold no state, so no start order can go wrong.
*
* The devices that time the two edges are repeated instances, which
* narrows the spread of the kit's per-device length draw. First and
* second inputs drive the same gate area (4u NMOS, 8u PMOS), the first
* through a PMOS used as a capacitor.
*
* yb must be fully high before the next first-input edge, which comes a
* quarter period after the second input falls. A 3u pull-up left yb at
* 0.86 V at slow and cut the pulses short, so it is 8u.

* path 1
xmy1_n1   yb1   c1b   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmy1_n2   yb1   c1b   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmy1_p1   yb1   c1b   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u
xmy1_p2   yb1   c1b   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u
xmg1_a1   g1    c1a   g1s   vss  sg13_lv_nmos w=2u    l=0.13u
xmg1_a2   g1    c1a   g1s   vss  sg13_lv_nmos w=2u    l=0.13u
xmg1_b1   g1s   yb1   g1e   vss  sg13_lv_nmos w=2u    l=0.13u
xmg1_b2   g1s   yb1   g1e   vss  sg13_lv_nmos w=2u    l=0.13u
xmg1_e    g1e   en    vss   vss  sg13_lv_nmos w=4u    l=0.13u
xmg1_pa   g1    c1a   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmg1_pc   vdd   c1a   vdd   vdd  sg13_lv_pmos w=7u    l=0.13u
xmg1_pb1  g1    yb1   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u
xmg1_pb2  g1    yb1   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u
xmg1_pe   g1    en    vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u

* path 2
xmy2_n1   yb2   c2b   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmy2_n2   yb2   c2b   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmy2_p1   yb2   c2b   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u
xmy2_p2   yb2   c2b   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u
xmg2_a1   g2    c2a   g2s   vss  sg13_lv_nmos w=2u    l=0.13u
xmg2_a2   g2    c2a   g2s   vss  sg13_lv_nmos w=2u    l=0.13u
xmg2_b1   g2s   yb2   g2e   vss  sg13_lv_nmos w=2u    l=0.13u
xmg2_b2   g2s   yb2   g2e   vss  sg13_lv_nmos w=2u    l=0.13u
xmg2_e    g2e   en    vss   vss  sg13_lv_nmos w=4u    l=0.13u
xmg2_pa   g2    c2a   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmg2_pc   vdd   c2a   vdd   vdd  sg13_lv_pmos w=7u    l=0.13u
xmg2_pb1  g2    yb2   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u
xmg2_pb2  g2    yb2   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u
xmg2_pe   g2    en    vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u

* -------------------------------------------------------------------------
* Dummy loads
* -------------------------------------------------------------------------
* The dummies switch like the inputs they copy, so that the taps see the
* same Miller charge. Their output capacitors stand for the NAND and
* window gates on yb and the filter on g; the values null the chop
* residual at tt and slow.
xmyd1_n1  ydn1  cd1   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmyd1_n2  ydn1  cd1   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmyd1_p1  ydn1  cd1   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u
xmyd1_p2  ydn1  cd1   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u
xcyd1     ydn1  vss         cap_cmim w=2.6u l=2.6u

xmxd2_n1  xdn2  cd2   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmxd2_n2  xdn2  cd2   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmxd2_p   xdn2  cd2   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmxd2_c   vdd   cd2   vdd   vdd  sg13_lv_pmos w=7u    l=0.13u
xcxd2     xdn2  vss         cap_cmim w=2u l=2u

xmqd3_n   vss   cd3   vss   vss  sg13_lv_nmos w=4u    l=0.13u
xmqd3_p   vdd   cd3   vdd   vdd  sg13_lv_pmos w=8u    l=0.13u
xmqd4_n   vss   cd4   vss   vss  sg13_lv_nmos w=4u    l=0.13u
xmqd4_p   vdd   cd4   vdd   vdd  sg13_lv_pmos w=8u    l=0.13u

* -------------------------------------------------------------------------
* Retimed enable
* -------------------------------------------------------------------------
* hold follows rst only while Q and Ib are both high. In either chop
* state that is the quarter period after both gates' low windows have
* closed and before the next opens, so both paths stop and restart on
* whole pulses at the same edge, for any phase of rst. A weak keeper
* holds it between windows.
*
* hold drives only the keeper, and en is buffered from it. Hung straight
* on the NANDs, en was kicked 0.19 V above vdd at every pulse and took
* over a nanosecond to set at slow.
xmw_p1    ws    yb1   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmw_p2    win   yb2   ws    vdd  sg13_lv_pmos w=1u    l=0.13u
xmw_n1    win   yb1   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmw_n2    win   yb2   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u

xmen_p1   ens1  rst   vdd   vdd  sg13_lv_pmos w=3u    l=0.13u
xmen_p2   ens2  yb1   ens1  vdd  sg13_lv_pmos w=3u    l=0.13u
xmen_p3   hold  yb2   ens2  vdd  sg13_lv_pmos w=3u    l=0.13u
xmen_n1   hold  win   ensn  vss  sg13_lv_nmos w=2u    l=0.13u
xmen_n2   ensn  rst   vss   vss  sg13_lv_nmos w=2u    l=0.13u
xmek_p    enb   hold  vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmek_n    enb   hold  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmef_p    hold  enb   vdd   vdd  sg13_lv_pmos w=0.15u l=1u
xmef_n    hold  enb   vss   vss  sg13_lv_nmos w=0.15u l=1u
xmeb_p    en    enb   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u
xmeb_n    en    enb   vss   vss  sg13_lv_nmos w=1u    l=0.13u

* -------------------------------------------------------------------------
* Averaging filters
* -------------------------------------------------------------------------
* Two equal two-pole filters, each settling near 75 percent of vdd. The
* comparator's kickback reaches both alike.
xrf1a     g1    xf1   vss   rppd w=0.5u l=39u
xcf1      xf1   vss         cap_cmim w=8.1u l=8.1u
xrf12     xf1   filt1 vss   rppd w=0.5u l=78u
xcf12     filt1 vss         cap_cmim w=5.8u l=5.8u

xrf2a     g2    xf2   vss   rppd w=0.5u l=39u
xcf2      xf2   vss         cap_cmim w=8.1u l=8.1u
xrf22     xf2   filt2 vss   rppd w=0.5u l=78u
xcf22     filt2 vss         cap_cmim w=5.8u l=5.8u

* -------------------------------------------------------------------------
* StrongARM comparator
* -------------------------------------------------------------------------
* The input pair is 4 um2 a device, for an offset under a degree. filt1
* falls as Q lags, so it drives the right-hand side. The inner nodes
* recharge through the cross-coupled NMOS while ck is low.
xmc_tail  ctail ck    vss   vss  sg13_lv_nmos w=3u    l=0.13u
xmc_in1   cn1   filt2 ctail vss  sg13_lv_nmos w=5u    l=0.8u
xmc_in2   cn2   filt1 ctail vss  sg13_lv_nmos w=5u    l=0.8u
xmc_n1    son   sop   cn1   vss  sg13_lv_nmos w=2u    l=0.4u
xmc_n2    sop   son   cn2   vss  sg13_lv_nmos w=2u    l=0.4u
xmc_p1    son   sop   vdd   vdd  sg13_lv_pmos w=1.5u  l=0.4u
xmc_p2    sop   son   vdd   vdd  sg13_lv_pmos w=1.5u  l=0.4u
xmc_r1    son   ck    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
xmc_r2    sop   ck    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u

* -------------------------------------------------------------------------
* Output latch
* -------------------------------------------------------------------------
* Inverters keep the latch off the comparator nodes. A set device hung
* straight on son or sop loads it by an amount that depends on the held
* state, which made every decision flip the one before.
xmis_p    ns    son   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmis_n    ns    son   vss   vss  sg13_lv_nmos w=0.4u  l=0.13u
xmir_p    nr    sop   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmir_n    nr    sop   vss   vss  sg13_lv_nmos w=0.4u  l=0.13u

xml_s     hib     ns      vss  vss  sg13_lv_nmos w=1.5u  l=0.13u
xml_r     skew_hi nr      vss  vss  sg13_lv_nmos w=1.5u  l=0.13u
xml1_p    skew_hi hib     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xml1_n    skew_hi hib     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xml2_p    hib     skew_hi vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xml2_n    hib     skew_hi vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* -------------------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------------------
cw_c1a     c1a     vss 2f
cw_c1b     c1b     vss 2f
cw_c2a     c2a     vss 2f
cw_c2b     c2b     vss 2f
cw_cd1     cd1     vss 2f
cw_cd2     cd2     vss 2f
cw_cd3     cd3     vss 2f
cw_cd4     cd4     vss 2f
cw_yb1     yb1     vss 1f
cw_yb2     yb2     vss 1f
cw_g1      g1      vss 1f
cw_g2      g2      vss 1f
cw_en      en      vss 2f
cw_hold    hold    vss 1f
cw_filt1   filt1   vss 2f
cw_filt2   filt2   vss 2f
cw_skew_hi skew_hi vss 2f

.ends qpll_skew
