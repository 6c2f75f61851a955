* cp testbench: charge pump with its bias and detector, and the fine DAC into the VCO
* ---------------------------------------------------------------------------
* cp.sp  pump, detector, bias and fine DAC testbench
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
* Circuit of each transient
* ---------------------------------------------------------------------------
* The pulse trains need a 5 ps step bound, which the DAC's 5.7 us cannot
* afford, so each transient simulates its own circuit. trains selects it.
.param trains = 0
.if (trains == 0)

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
* The nine units of qpll_lpf, biased at vmid, give R at this corner.
vr   rtop 0 {vdd/2}
xrf1 rtop rf12 0 rppd w=1u l=4.7u
xrf2 rf12 rf23 0 rppd w=1u l=4.7u
xrf3 rf23 rf34 0 rppd w=1u l=4.7u
xrf4 rf34 rf45 0 rppd w=1u l=4.7u
xrf5 rf45 rf56 0 rppd w=1u l=4.7u
xrf6 rf56 rf67 0 rppd w=1u l=4.7u
xrf7 rf67 rf78 0 rppd w=1u l=4.7u
xrf8 rf78 rf89 0 rppd w=1u l=4.7u
xrf9 rf89 0    0 rppd w=1u l=4.7u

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

.else

* ---------------------------------------------------------------------------
* Pump driven by the detector, for the charge against phase error
* ---------------------------------------------------------------------------
* The second transient holds this circuit alone, with vctrl at vdd/2. fb
* follows the reference by 0, 5, 10, 20, 40, 70 and 100 ps, then by -5 to
* -100 ps, three cycles each, so the last cycle of every train carries the
* memory of the cycles of the same sign before it.
vtrn  vtrn 0 {vdd}
xbiast en tbias_vco tbias_div tbias_cp tvmid vtrn 0 qpll_bias
xltvco tbias_vco tbias_vco 0 0 sg13_lv_nmos w=12u l=1u ng=4   $ like the VCO's mirror
xltdiv tbias_div tbias_div 0 0 sg13_lv_nmos w=6u  l=1u ng=2   $ like the divider's

vtref tref_s 0 pulse(0 {vdd} 10n 60p 60p 1.94n 4n)
vtfb  tfb_s  0 pwl(0 0
+ 10n 0 10.06n {vdd} 12n {vdd} 12.06n 0
+ 14n 0 14.06n {vdd} 16n {vdd} 16.06n 0
+ 18n 0 18.06n {vdd} 20n {vdd} 20.06n 0
+ 22.005n 0 22.065n {vdd} 24.005n {vdd} 24.065n 0
+ 26.005n 0 26.065n {vdd} 28.005n {vdd} 28.065n 0
+ 30.005n 0 30.065n {vdd} 32.005n {vdd} 32.065n 0
+ 34.01n 0 34.07n {vdd} 36.01n {vdd} 36.07n 0
+ 38.01n 0 38.07n {vdd} 40.01n {vdd} 40.07n 0
+ 42.01n 0 42.07n {vdd} 44.01n {vdd} 44.07n 0
+ 46.02n 0 46.08n {vdd} 48.02n {vdd} 48.08n 0
+ 50.02n 0 50.08n {vdd} 52.02n {vdd} 52.08n 0
+ 54.02n 0 54.08n {vdd} 56.02n {vdd} 56.08n 0
+ 58.04n 0 58.1n {vdd} 60.04n {vdd} 60.1n 0
+ 62.04n 0 62.1n {vdd} 64.04n {vdd} 64.1n 0
+ 66.04n 0 66.1n {vdd} 68.04n {vdd} 68.1n 0
+ 70.07n 0 70.13n {vdd} 72.07n {vdd} 72.13n 0
+ 74.07n 0 74.13n {vdd} 76.07n {vdd} 76.13n 0
+ 78.07n 0 78.13n {vdd} 80.07n {vdd} 80.13n 0
+ 82.1n 0 82.16n {vdd} 84.1n {vdd} 84.16n 0
+ 86.1n 0 86.16n {vdd} 88.1n {vdd} 88.16n 0
+ 90.1n 0 90.16n {vdd} 92.1n {vdd} 92.16n 0
+ 93.995n 0 94.055n {vdd} 95.995n {vdd} 96.055n 0
+ 97.995n 0 98.055n {vdd} 99.995n {vdd} 100.055n 0
+ 101.995n 0 102.055n {vdd} 103.995n {vdd} 104.055n 0
+ 105.99n 0 106.05n {vdd} 107.99n {vdd} 108.05n 0
+ 109.99n 0 110.05n {vdd} 111.99n {vdd} 112.05n 0
+ 113.99n 0 114.05n {vdd} 115.99n {vdd} 116.05n 0
+ 117.98n 0 118.04n {vdd} 119.98n {vdd} 120.04n 0
+ 121.98n 0 122.04n {vdd} 123.98n {vdd} 124.04n 0
+ 125.98n 0 126.04n {vdd} 127.98n {vdd} 128.04n 0
+ 129.96n 0 130.02n {vdd} 131.96n {vdd} 132.02n 0
+ 133.96n 0 134.02n {vdd} 135.96n {vdd} 136.02n 0
+ 137.96n 0 138.02n {vdd} 139.96n {vdd} 140.02n 0
+ 141.93n 0 141.99n {vdd} 143.93n {vdd} 143.99n 0
+ 145.93n 0 145.99n {vdd} 147.93n {vdd} 147.99n 0
+ 149.93n 0 149.99n {vdd} 151.93n {vdd} 151.99n 0
+ 153.9n 0 153.96n {vdd} 155.9n {vdd} 155.96n 0
+ 157.9n 0 157.96n {vdd} 159.9n {vdd} 159.96n 0
+ 161.9n 0 161.96n {vdd} 163.9n {vdd} 163.96n 0)

* reference and fb edges from 50 ohm through two inverters each
rtref  tref_s tref_i 50
xtr1p  tref_n tref_i vdrv vdrv sg13_lv_pmos w=1u l=0.13u
xtr1n  tref_n tref_i 0    0    sg13_lv_nmos w=0.5u l=0.13u
xtr2p  tref   tref_n vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xtr2n  tref   tref_n 0    0    sg13_lv_nmos w=1.5u l=0.13u
rtfb   tfb_s  tfb_i  50
xtf1p  tfb_n  tfb_i  vdrv vdrv sg13_lv_pmos w=1u l=0.13u
xtf1n  tfb_n  tfb_i  0    0    sg13_lv_nmos w=0.5u l=0.13u
xtf2p  tfb    tfb_n  vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xtf2n  tfb    tfb_n  0    0    sg13_lv_nmos w=1.5u l=0.13u

xpfdt tref tfb en tup tupb tdn tdnb terr vtrn 0 qpll_pfd
xcpt  tup tupb tdn tdnb tvctrl tbias_cp vtrn 0 qpll_cp
vct   tvctrl 0 {vdd/2}
xterp terrb terr vtrn vtrn sg13_lv_pmos w=1u l=0.13u          $ the logic's synchroniser input
xtern terrb terr 0    0    sg13_lv_nmos w=0.5u l=0.13u

.endif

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

* ---------------------------------------------------------------------------
* Charge against phase error
* ---------------------------------------------------------------------------
* The second transient runs the trains alone at a 5 ps step bound, because
* at 10 ps the charges of the small errors moved by up to 0.15 fC with the
* placement of the edges. Each train's last cycle gives its charge, from a
* quarter period before the reference edge to three quarters after it. The
* late charge is what arrives from 0.7 ns after the later of the up and down
* falling edges to the end of that window.
alterparam trains = 1
reset
tran 1p 167n 0 5p

let bad = 1e30
let ntrain = 13
let ncycle = 3
let period = 4n
let vhalf = v(vtrn)[0] / 2
let qlast = vector(13)
let qfirst = vector(13)
let qlate = vector(13)
let failed = 0
let j = 0
while j < ntrain
  let tk = 10n + (j * ncycle + ncycle - 1) * period
  let ta = tk - period / 4
  let tb = tk + 3 * period / 4
  let tc = tk + period / 2
  let tf = 10n + j * ncycle * period - period / 4
  let tg = tf + period
  let q = bad
  let q1 = bad
  let ql = bad
  let tu = bad
  let td = bad
  meas tran q  integ i(vct) from=$&ta to=$&tb
  meas tran q1 integ i(vct) from=$&tf to=$&tg
  meas tran tu when v(tup)=$&vhalf fall=1 from=$&ta to=$&tc
  meas tran td when v(tdn)=$&vhalf fall=1 from=$&ta to=$&tc
  if j eq 0
    * both switches on at zero error
    let tur = bad
    let tdr = bad
    meas tran tur when v(tup)=$&vhalf rise=1 from=$&ta to=$&tc
    meas tran tdr when v(tdn)=$&vhalf rise=1 from=$&ta to=$&tc
    let overlap = (min(tu, td) - max(tur, tdr)) * 1e12
    if tur > 1e29 | tdr > 1e29
      let failed = 1
    end
  end
  if q > 1e29 | q1 > 1e29 | tu > 1e29 | td > 1e29
    let failed = 1
  else
    let tl = max(tu, td) + 0.7n
    meas tran ql integ i(vct) from=$&tl to=$&tb
    if ql > 1e29
      let failed = 1
    end
  end
  let qlast[j] = q
  let qfirst[j] = q1
  let qlate[j] = ql
  let j = j + 1
end
if failed > 0
  echo "cp bench: a train measure failed, no charge figures printed"
  quit 1
end

* Incremental gain over each step of one sign, and across zero
let glo = vector(10)
let ghi = vector(10)
let glo[0] = 1
let ghi[0] = 2
let glo[1] = 2
let ghi[1] = 3
let glo[2] = 3
let ghi[2] = 4
let glo[3] = 4
let ghi[3] = 5
let glo[4] = 5
let ghi[4] = 6
let glo[5] = 7
let ghi[5] = 8
let glo[6] = 8
let ghi[6] = 9
let glo[7] = 9
let ghi[7] = 10
let glo[8] = 10
let ghi[8] = 11
let glo[9] = 11
let ghi[9] = 12
let errps = vector(13)
let errps[0] = 0
let errps[1] = 5
let errps[2] = 10
let errps[3] = 20
let errps[4] = 40
let errps[5] = 70
let errps[6] = 100
let errps[7] = -5
let errps[8] = -10
let errps[9] = -20
let errps[10] = -40
let errps[11] = -70
let errps[12] = -100
let gain = vector(10)
let k = 0
while k < 10
  let a = glo[k]
  let b = ghi[k]
  let gain[k] = (qlast[b] - qlast[a]) / ((errps[b] - errps[a]) * 1e-12) * 1e6
  let k = k + 1
end
let gzero = (qlast[1] - qlast[7]) / 10e-12 * 1e6
let gmean = mean(gain)

* A gain that falls with the error, or a mean near zero, has no spread to
* speak of, so the figure is set far outside any limit.
let spread = 1000
if vecmin(gain) > 0
  let spread = 100 * vecmax(abs(gain - gmean)) / gmean
else
  echo "cp bench: the charge does not rise with the phase error"
end

* late charge and memory, trains of 20 ps and more
let big = abs(errps) ge 20
let latepct = vecmax(big * abs(qlate / qlast)) * 100
let memorypct = vecmax(big * abs((qlast - qfirst) / qlast)) * 100

let x = qlast[0] * 1e15
echo "charge_0_fc = $&x"
let x = qlast[1] * 1e15
echo "charge_p5_fc = $&x"
let x = qlast[2] * 1e15
echo "charge_p10_fc = $&x"
let x = qlast[3] * 1e15
echo "charge_p20_fc = $&x"
let x = qlast[4] * 1e15
echo "charge_p40_fc = $&x"
let x = qlast[5] * 1e15
echo "charge_p70_fc = $&x"
let x = qlast[6] * 1e15
echo "charge_p100_fc = $&x"
let x = qlast[7] * 1e15
echo "charge_m5_fc = $&x"
let x = qlast[8] * 1e15
echo "charge_m10_fc = $&x"
let x = qlast[9] * 1e15
echo "charge_m20_fc = $&x"
let x = qlast[10] * 1e15
echo "charge_m40_fc = $&x"
let x = qlast[11] * 1e15
echo "charge_m70_fc = $&x"
let x = qlast[12] * 1e15
echo "charge_m100_fc = $&x"
let x = gain[0]
echo "gain_p5_p10_ua = $&x"
let x = gain[1]
echo "gain_p10_p20_ua = $&x"
let x = gain[2]
echo "gain_p20_p40_ua = $&x"
let x = gain[3]
echo "gain_p40_p70_ua = $&x"
let x = gain[4]
echo "gain_p70_p100_ua = $&x"
let x = gain[5]
echo "gain_m5_m10_ua = $&x"
let x = gain[6]
echo "gain_m10_m20_ua = $&x"
let x = gain[7]
echo "gain_m20_m40_ua = $&x"
let x = gain[8]
echo "gain_m40_m70_ua = $&x"
let x = gain[9]
echo "gain_m70_m100_ua = $&x"
echo "gain_m5_p5_ua = $&gzero"
echo "gain_mean_ua = $&gmean"
echo "gain_spread_pct = $&spread"
echo "overlap_ps = $&overlap"
let x = qlate[6] / qlast[6] * 100
echo "late_charge_p100_pct = $&x"
let x = qlate[12] / qlast[12] * 100
echo "late_charge_m100_pct = $&x"
echo "late_charge_pct = $&latepct"
echo "memory_pct = $&memorypct"
.endc
.end
