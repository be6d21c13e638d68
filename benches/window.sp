window: booster unity-gain frequencies against beta f_u and the cascode source poles
.param drive_cm=0.6
.include benches/ac_hold.inc
.options reltol=1e-4

.control
save all
op
let vout_cm = (v(voutp)+v(voutn))/2
let vx_cm = (v(xp)+v(xn))/2
let cmfb = v(cmfb)
echo vout_cm = $&vout_cm
echo vx_cm = $&vx_cm
echo cmfb = $&cmfb

* beta f_u: crossover of the main loop, by double injection at the ota inputs
alter @vbxp[acmag] = 0.5
alter @vbxn[acmag] = 0.5
alter @vbxn[acphase] = 180
ac dec 40 100k 10g
let tv = -(v(sxp)-v(sxn))/(v(xp)-v(xn))
alter @vbxp[acmag] = 0
alter @vbxn[acmag] = 0
alter @ibxp[acmag] = 0.5
alter @ibxn[acmag] = 0.5
alter @ibxn[acphase] = 180
ac dec 40 100k 10g
let iret = i(vbxp)-i(vbxn)
let ti = iret/(1-iret)
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
meas ac betafu when tdb=0 fall=1
echo beta_fu_hz = $&betafu
alter @ibxp[acmag] = 0
alter @ibxn[acmag] = 0

* booster gain loaded by the cascode gates: from the voltage and current runs,
* out = A in + Z i at the booster side of the break, and gate = -Zg i

* an
alter @vbgnp[acmag] = 0.5
alter @vbgnn[acmag] = 0.5
alter @vbgnn[acphase] = 180
ac dec 40 100k 20g
let out = v(bgnp)-v(bgnn)
let in = v(xota.foldp)-v(xota.foldn)
let gate = v(gnp)-v(gnn)
let ibrk = i(vbgnp)-i(vbgnn)
let hdb = db(in/gate)
meas ac href find hdb at=1meg
let hpole = href-3.0103
meas ac fpan when hdb=$&hpole fall=1
alter @vbgnp[acmag] = 0
alter @vbgnn[acmag] = 0
alter @ibgnp[acmag] = 0.5
alter @ibgnn[acmag] = 0.5
alter @ibgnn[acphase] = 180
ac dec 40 100k 20g
let out2 = v(bgnp)-v(bgnn)
let in2 = v(xota.foldp)-v(xota.foldn)
let ibrk2 = i(vbgnp)-i(vbgnn)
let out1 = ac3.out
let in1 = ac3.in
let gate1 = ac3.gate
let ibrk1 = ac3.ibrk
let gain = (out1*ibrk2-out2*ibrk1)/(in1*ibrk2-in2*ibrk1)
let zout = (out1-gain*in1)/ibrk1
let zgate = -gate1/ibrk1
let adb = db(gain*zgate/(zgate+zout))
meas ac fuan when adb=0 fall=1
alter @ibgnp[acmag] = 0
alter @ibgnn[acmag] = 0
echo fu_an_hz = $&fuan
let pole = ac3.fpan
echo fpole_fold_hz = $&pole
let an_low_ratio = fuan/ac2.betafu
let an_high_ratio = ac3.fpan/fuan
echo an_low_ratio = $&an_low_ratio
echo an_high_ratio = $&an_high_ratio

* ap
alter @vbgpp[acmag] = 0.5
alter @vbgpn[acmag] = 0.5
alter @vbgpn[acphase] = 180
ac dec 40 100k 20g
let out = v(bgpp)-v(bgpn)
let in = v(xota.srcp)-v(xota.srcn)
let gate = v(gpp)-v(gpn)
let ibrk = i(vbgpp)-i(vbgpn)
let hdb = db(in/gate)
meas ac href find hdb at=1meg
let hpole = href-3.0103
meas ac fpap when hdb=$&hpole fall=1
alter @vbgpp[acmag] = 0
alter @vbgpn[acmag] = 0
alter @ibgpp[acmag] = 0.5
alter @ibgpn[acmag] = 0.5
alter @ibgpn[acphase] = 180
ac dec 40 100k 20g
let out2 = v(bgpp)-v(bgpn)
let in2 = v(xota.srcp)-v(xota.srcn)
let ibrk2 = i(vbgpp)-i(vbgpn)
let out1 = ac5.out
let in1 = ac5.in
let gate1 = ac5.gate
let ibrk1 = ac5.ibrk
let gain = (out1*ibrk2-out2*ibrk1)/(in1*ibrk2-in2*ibrk1)
let zout = (out1-gain*in1)/ibrk1
let zgate = -gate1/ibrk1
let adb = db(gain*zgate/(zgate+zout))
meas ac fuap when adb=0 fall=1
alter @ibgpp[acmag] = 0
alter @ibgpn[acmag] = 0
echo fu_ap_hz = $&fuap
let pole = ac5.fpap
echo fpole_src_hz = $&pole
let ap_low_ratio = fuap/ac2.betafu
let ap_high_ratio = ac5.fpap/fuap
echo ap_low_ratio = $&ap_low_ratio
echo ap_high_ratio = $&ap_high_ratio
.endc
.end
