* -------------------------------------------------------------------------
* qpll_cp.sp  Current-steering charge pump with replica bias
* -------------------------------------------------------------------------

.subckt qpll_cp up upb dn dnb vctrl ibias vdd vss

* ---------------------------------------------------------------------------
* Sink mirror
* ---------------------------------------------------------------------------
* Long gates hold the sink within a few percent from vctrl = 0.35 to 0.85 V.
xmnd  ibias ibias vss   vss sg13_lv_nmos w=40u  l=2u    ng=4   $ 120 uA at 0.4 V
xmns  nsink ibias vss   vss sg13_lv_nmos w=40u  l=2u    ng=4   $ 1:1 sink
xmnr  nrep  ibias vss   vss sg13_lv_nmos w=10u  l=2u           $ replica, 1:4

* ---------------------------------------------------------------------------
* Source
* ---------------------------------------------------------------------------
xmps  psrc  vgp   vdd   vdd sg13_lv_pmos w=64u  l=1u    ng=8   $ 0.25 V headroom at slow
xmpr  prep  vgp   vdd   vdd sg13_lv_pmos w=16u  l=1u    ng=2   $ replica, 1:4

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------
xsup  vctrl upb   psrc  vdd sg13_lv_pmos w=8u   l=0.13u        $ up into vctrl
xsud  dummy up    psrc  vdd sg13_lv_pmos w=8u   l=0.13u
xsdn  vctrl dn    nsink vss sg13_lv_nmos w=4u   l=0.13u        $ down from vctrl
xsdd  dummy dnb   nsink vss sg13_lv_nmos w=4u   l=0.13u

* replica on-path, always on
xsrp  rep   vss   prep  vdd sg13_lv_pmos w=2u   l=0.13u        $ quarter of xsup
xsrn  rep   vdd   nrep  vss sg13_lv_nmos w=1u   l=0.13u        $ quarter of xsdn

* ---------------------------------------------------------------------------
* Replica amplifier
* ---------------------------------------------------------------------------
* The amplifier sets vgp so that the replica node sits at vctrl, so source and
* sink carry equal currents at the present vctrl. The pair runs in weak
* inversion to keep its tail in saturation at vctrl = 0.35 V.
xra1  rdio  rep   rtail vss sg13_lv_nmos w=20u  l=1u    ng=2   $ weak inversion
xra2  vgp   vctrl rtail vss sg13_lv_nmos w=20u  l=1u    ng=2
xrl1  rdio  rdio  vdd   vdd sg13_lv_pmos w=1u   l=1u
xrl2  vgp   rdio  vdd   vdd sg13_lv_pmos w=1u   l=1u
xrt   rtail ibias vss   vss sg13_lv_nmos w=2u   l=2u           $ 6 uA, low gm for phase margin

* The replica node is a cascode output and the dominant load, so the Miller
* capacitor goes there. The series resistor moves the zero into the left
* half-plane.
xrcc  vgp   rcomp       cap_cmim         w=36u  l=36u          $ 2 pF
xrcr  rcomp rep   vss   rppd             w=1u   l=38.4u        $ 10 kohm

* ---------------------------------------------------------------------------
* Dummy-node follower
* ---------------------------------------------------------------------------
* The dummy capacitor takes the idle branch's charge during a pulse, about
* 12 fC at 100 ps of phase error, and the follower restores it within the
* cycle. The input pair is kept small, because its tail node recovers after
* every pulse and drags charge into vctrl through the input gate. Ten times
* wider, it delivered 7 to 8% of each pulse's charge 0.7 to 3 ns late.
xfa1  fdio  vctrl ftail vss sg13_lv_nmos w=16u  l=0.5u  ng=2   $ weak inversion, low vgs
xfa2  dummy dummy ftail vss sg13_lv_nmos w=16u  l=0.5u  ng=2
xfl1  fdio  fdio  vdd   vdd sg13_lv_pmos w=16u  l=0.5u  ng=2
xfl2  dummy fdio  vdd   vdd sg13_lv_pmos w=16u  l=0.5u  ng=2
xft   ftail ibias vss   vss sg13_lv_nmos w=24u  l=2u    ng=2   $ 72 uA
xfc   dummy vss         cap_cmim         w=36u  l=36u          $ 2 pF

* wire loads
cw_psrc   psrc   vss 10f
cw_nsink  nsink  vss 10f
cw_vgp    vgp    vss 10f
cw_dummy  dummy  vss 10f

.ends qpll_cp
