* cp testbench: charge pump with its bias, and the fine DAC into the VCO
* ---------------------------------------------------------------------------
* cp.sp  pump, bias and fine DAC testbench
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The blocks under test have their own supply so that power_uw excludes the
* drivers, the DAC and the oscillator.
vdut vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vdac vdac 0 {vdd}
vvco vvco 0 {vdd}
ven  en   0 {vdd}

* ---------------------------------------------------------------------------
* Bias block and its loads
* ---------------------------------------------------------------------------
xbias en ibias_vco ibias_div ibias_cpo vmid vdd 0 qpll_bias
vmcp  ibias_cpo ibias_cp 0
vmvco ibias_vco nvco 0
vmdiv ibias_div ndiv 0
xldiv ndiv ndiv 0 0 sg13_lv_nmos w=6u  l=1u ng=2          $ diode like the divider's

* ---------------------------------------------------------------------------
* Pump, held at each window point by vc
* ---------------------------------------------------------------------------
* Each 400 ns segment lets the replica loop settle for 150 ns, then gives a
* 100 ns up pulse and a 100 ns down pulse.
xcp up upb dn dnb vctrl ibias_cp vdd 0 qpll_cp
vc  vctrl 0 pwl(0 0.35 400n 0.35 405n {vdd/2} 800n {vdd/2} 805n 0.85 1200n 0.85)

vpu pu 0 pulse(0 {vdd} 150n 100p 100p 100n 400n)
vpd pd 0 pulse(0 {vdd} 270n 100p 100p 100n 400n)
xiu1p upb pu   vdrv vdrv sg13_lv_pmos w=4u l=0.13u
xiu1n upb pu   0    0    sg13_lv_nmos w=2u l=0.13u
xiu2p up  upb  vdrv vdrv sg13_lv_pmos w=4u l=0.13u
xiu2n up  upb  0    0    sg13_lv_nmos w=2u l=0.13u
xid1p dnb pd   vdrv vdrv sg13_lv_pmos w=4u l=0.13u
xid1n dnb pd   0    0    sg13_lv_nmos w=2u l=0.13u
xid2p dn  dnb  vdrv vdrv sg13_lv_pmos w=4u l=0.13u
xid2n dn  dnb  0    0    sg13_lv_nmos w=2u l=0.13u

* ---------------------------------------------------------------------------
* Filter resistor copy
* ---------------------------------------------------------------------------
* The three units of qpll_lpf, biased at vmid, give R at this corner.
vr   rtop 0 {vdd/2}
xrf1 rtop rf12 0 rppd w=1u l=19.19u
xrf2 rf12 rf23 0 rppd w=1u l=19.19u
xrf3 rf23 0    0 rppd w=1u l=19.19u

* ---------------------------------------------------------------------------
* Oscillator as the DAC's load
* ---------------------------------------------------------------------------
* The VCO is biased and wired as in qpll_top, with vctrl held at vmid as
* during the band search. Its two tank nodes are joined into one net, so the
* tank stays still. A DAC step is common mode and sees the vfine network of
* the top, while a running tank would cost the run in 2.5 ps steps. The
* varactors then show their capacitance at the bias point, not the average
* over a swing.
xcoil tank tank vvco 0 qpll_coil
xvco  tank tank vmid vfine band2 band1 band0 nvco vvco 0 qpll_vco
vb2   sb2 0 {vdd}
vb1   sb1 0 0
vb0   sb0 0 0
rb2   sb2 band2 1k
rb1   sb1 band1 1k
rb0   sb0 band0 1k
cw_tank  tank  0 16f
cw_vfine vfine 0 10f

* ---------------------------------------------------------------------------
* Fine DAC
* ---------------------------------------------------------------------------
* Codes 0, 15, 0, 8, 15, 8 and 7, changing at 100 ns and then every 1000 ns,
* through 1 kohm. Besides the full-scale steps, the steps into mid-code are
* judged, because the string's output resistance peaks there and the band
* search returns to code 8 before each fine search. 8 to 7 is the major carry.
vk3 k3 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0 2100n 0 2100.1n {vdd}
+ 5100n {vdd} 5100.1n 0)
vk2 k2 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0 3100n 0 3100.1n {vdd}
+ 4100n {vdd} 4100.1n 0 5100n 0 5100.1n {vdd})
vk1 k1 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0 3100n 0 3100.1n {vdd}
+ 4100n {vdd} 4100.1n 0 5100n 0 5100.1n {vdd})
vk0 k0 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0 3100n 0 3100.1n {vdd}
+ 4100n {vdd} 4100.1n 0 5100n 0 5100.1n {vdd})
rk3 k3 code3 1k
rk2 k2 code2 1k
rk1 k1 code1 1k
rk0 k0 code0 1k
xdac code3 code2 code1 code0 vfine vdac 0 qpll_dac

* second DAC into 1 pF, the figure before the VCO load
vdac1 vdac1 0 {vdd}
xdac1 code3 code2 code1 code0 vfine1 vdac1 0 qpll_dac
cload vfine1 0 1p

.control
set num_threads=1
tran 50p 5700n 0 1n

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* Each result is preset to a flag value, so a failed measure is caught.
let bad = 1e30
let up1 = bad
let dn1 = bad
let up2 = bad
let dn2 = bad
let up3 = bad
let dn3 = bad
let vm  = bad
let idd = bad
let ir  = bad
let ivco = bad
let idiv = bad
let d0  = bad
let d8  = bad
let d15 = bad
let d7  = bad
let tap0 = bad
let tap8 = bad
let tap15 = bad
let trise = bad
let tfall = bad
let tmrise = bad
let tmfall = bad
let erise = bad
let efall = bad
let emrise = bad
let emfall = bad
let trise1 = bad
let tfall1 = bad
meas tran up1 avg i(vc) from=200n  to=245n
meas tran dn1 avg i(vc) from=320n  to=365n
meas tran up2 avg i(vc) from=600n  to=645n
meas tran dn2 avg i(vc) from=720n  to=765n
meas tran up3 avg i(vc) from=1000n to=1045n
meas tran dn3 avg i(vc) from=1120n to=1165n
meas tran vm  avg v(vmid) from=380n  to=395n
meas tran idd avg i(vdut) from=780n  to=795n
meas tran ir  avg i(vr) from=780n  to=795n
meas tran ivco avg i(vmvco) from=780n to=795n
meas tran idiv avg i(vmdiv) from=780n to=795n
meas tran d0  avg v(vfine) from=80n   to=99n
meas tran d15 avg v(vfine) from=1080n to=1099n
meas tran d8  avg v(vfine) from=3080n to=3099n
meas tran d7  avg v(vfine) from=5680n to=5699n
meas tran tap15 avg v(xdac.t15) from=1080n to=1099n
meas tran tap0  avg v(xdac.t0)  from=2080n to=2099n
meas tran tap8  avg v(xdac.t8)  from=3080n to=3099n

* DAC settling
* Each step must come within half a code of the tap voltage, which the
* output reaches exactly because nothing loads vfine at DC. The VCO is
* judged on the drain-source varactors' gate (gp), the slowest node, which
* follows vfine through 2.6 kohm.
let lsb = (d15 - d0) / 15
let tol = lsb / 2
let grise = abs(v(xvco.gp) - tap15)
let gfall = abs(v(xvco.gp) - tap0)
let gmid = abs(v(xvco.gp) - tap8)
let prise = abs(v(vfine1) - tap15)
let pfall = abs(v(vfine1) - tap0)
meas tran erise find grise at=1099n
meas tran efall find gfall at=2099n
meas tran trise when grise=tol cross=last from=100n  to=1100n
meas tran tfall when gfall=tol cross=last from=1100n to=2100n
meas tran emrise find gmid at=3099n
meas tran emfall find gmid at=5099n
meas tran tmrise when gmid=tol cross=last from=2100n to=3100n
meas tran tmfall when gmid=tol cross=last from=4100n to=5100n
meas tran trise1 when prise=tol cross=last from=100n  to=1100n
meas tran tfall1 when pfall=tol cross=last from=1100n to=2100n

let worst = 0
if up1 > 1e29 | dn1 > 1e29 | up2 > 1e29 | dn2 > 1e29 | up3 > 1e29 | dn3 > 1e29
  let worst = 1
end
if vm > 1e29 | idd > 1e29 | ir > 1e29 | ivco > 1e29 | idiv > 1e29
  let worst = 1
end
if d0 > 1e29 | d15 > 1e29 | d7 > 1e29 | d8 > 1e29
  let worst = 1
end
if tap0 > 1e29 | tap15 > 1e29 | trise > 1e29 | tfall > 1e29 | erise > 1e29 | efall > 1e29
  let worst = 1
end
if tap8 > 1e29 | tmrise > 1e29 | tmfall > 1e29 | emrise > 1e29 | emfall > 1e29
  let worst = 1
end
if trise1 > 1e29 | tfall1 > 1e29
  let worst = 1
end
if worst > 0
  echo "cp bench: a measure failed, no figures printed"
  quit 1
end
if erise > tol | efall > tol | emrise > tol | emfall > tol
  echo "cp bench: the DAC did not settle within its 1000 ns step"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let iu = vector(3)
let id = vector(3)
let iu[0] = up1 * 1e6
let iu[1] = up2 * 1e6
let iu[2] = up3 * 1e6
let id[0] = -dn1 * 1e6
let id[1] = -dn2 * 1e6
let id[2] = -dn3 * 1e6
let icpmean = (iu + id) / 2
let mism = 100 * abs(iu - id) / icpmean
let err  = 100 * abs(icpmean - 120) / 120
let rfilter = -v(rtop)[0] / ir
let icpr = icpmean[1] * 1e-6 * rfilter
let rkohm = rfilter / 1000
let icprvdd = icpr / v(vdd)[0]
let ivcoua = ivco * 1e6
let idivua = idiv * 1e6
let pwr = -idd * 1e6 * v(vdd)[0]
let settlerise = (trise - 100n) * 1e9
let settlefall = (tfall - 1100n) * 1e9
let settlemidrise = (tmrise - 2100n) * 1e9
let settlemidfall = (tmfall - 4100n) * 1e9
let settle = max(max(settlerise, settlefall), max(settlemidrise, settlemidfall))
let settle1 = max(trise1 - 100n, tfall1 - 1100n) * 1e9
let tolmv = tol * 1000

let iuvmid = iu[1]
let idvmid = id[1]
echo "icp_up_ua = $&iuvmid"
echo "icp_dn_ua = $&idvmid"

* Pump signs over the three window points. up_sign is +1 when up sources
* into vctrl and -1 when it sinks, dn_sign +1 when down sinks from vctrl and
* -1 when it sources. A current under a tenth of Icp, or signs that differ
* between points, give 0, so a dead switch never passes.
let upsign = vecmin(iu gt 12) - vecmin(iu lt -12)
let dnsign = vecmin(id gt 12) - vecmin(id lt -12)
echo "up_sign = $&upsign"
echo "dn_sign = $&dnsign"
let mx = vecmax(mism)
let ex = vecmax(err)
echo "icp_mismatch_pct = $&mx"
echo "icp_error_pct = $&ex"
echo "vmid_v = $&vm"
echo "r_filter_kohm = $&rkohm"
echo "icp_r_v = $&icpr"
echo "icp_r_per_vdd = $&icprvdd"
echo "ibias_vco_ua = $&ivcoua"
echo "ibias_div_ua = $&idivua"
echo "power_uw = $&pwr"
echo "dac_code0_v = $&d0"
echo "dac_code7_v = $&d7"
echo "dac_code8_v = $&d8"
echo "dac_code15_v = $&d15"
echo "dac_settle_rise_ns = $&settlerise"
echo "dac_settle_fall_ns = $&settlefall"
echo "dac_settle_mid_rise_ns = $&settlemidrise"
echo "dac_settle_mid_fall_ns = $&settlemidfall"
echo "dac_settle_band_mv = $&tolmv"
echo "dac_settle_ns = $&settle"
echo "dac_settle_1pf_ns = $&settle1"
.endc
.end
