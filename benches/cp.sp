* cp testbench: charge pump with its bias, and the fine DAC

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The blocks under test have their own supply so that power_uw excludes the
* drivers and the DAC.
vdut vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vdac vdac 0 {vdd}
ven  en   0 {vdd}

* ---------------------------------------------------------------------------
* Bias block and its loads
* ---------------------------------------------------------------------------
xbias en ibias_vco ibias_div ibias_cpo vmid vdd 0 qpll_bias
vmcp  ibias_cpo ibias_cp 0
vmvco ibias_vco nvco 0
vmdiv ibias_div ndiv 0
xlvco nvco nvco 0 0 sg13_lv_nmos w=12u l=1u ng=4          $ diode like the VCO's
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
* Fine DAC into 1 pF
* ---------------------------------------------------------------------------
* Codes 0, 15, 7, 8 in turn, each 225 ns, through 1 kohm. Settling is the
* slower of the steps 0 to 15 and 15 to 7, to a quarter LSB.
vk3 k3 0 pwl(0 0 225n 0 225.1n {vdd} 450n {vdd} 450.1n 0 675n 0 675.1n {vdd})
vk2 k2 0 pwl(0 0 225n 0 225.1n {vdd} 675n {vdd} 675.1n 0)
vk1 k1 0 pwl(0 0 225n 0 225.1n {vdd} 675n {vdd} 675.1n 0)
vk0 k0 0 pwl(0 0 225n 0 225.1n {vdd} 675n {vdd} 675.1n 0)
rk3 k3 code3 1k
rk2 k2 code2 1k
rk1 k1 code1 1k
rk0 k0 code0 1k
xdac code3 code2 code1 code0 vfine vdac 0 qpll_dac
cload vfine 0 1p

.control
set num_threads=1
tran 50p 1200n 0 0.5n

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
let d15 = bad
let d7  = bad
let d8  = bad
let tset = bad
let tfall = bad
let tap7 = bad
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
meas tran d0  avg v(vfine) from=215n to=224n
meas tran d15 avg v(vfine) from=440n to=449n
meas tran d7  avg v(vfine) from=665n to=674n
meas tran d8  avg v(vfine) from=890n to=899n
let lsb = (d15 - d0) / 15
let target = d15 - lsb / 4
meas tran tset when v(vfine)=target rise=1 from=225n
meas tran tap7 avg v(xdac.t7) from=665n to=674n
let target = tap7 + lsb / 4
meas tran tfall when v(vfine)=target fall=1 from=450n

let worst = 0
if up1 > 1e29 | dn1 > 1e29 | up2 > 1e29 | dn2 > 1e29 | up3 > 1e29 | dn3 > 1e29
  let worst = 1
end
if vm > 1e29 | idd > 1e29 | ir > 1e29 | tset > 1e29 | ivco > 1e29 | idiv > 1e29 | tfall > 1e29 | tap7 > 1e29
  let worst = 1
end
if d0 > 1e29 | d15 > 1e29 | d7 > 1e29 | d8 > 1e29
  let worst = 1
end
if worst > 0
  echo "cp bench: a measure failed, no figures printed"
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
let settle = (tset - 225n) * 1e9
let settlefall = (tfall - 450n) * 1e9
if settlefall > settle
  let settle = settlefall
end

let iuvmid = iu[1]
let idvmid = id[1]
echo "icp_up_ua = $&iuvmid"
echo "icp_dn_ua = $&idvmid"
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
echo "dac_settle_ns = $&settle"
.endc
.end
