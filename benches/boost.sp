boost: booster loop gains by double injection at the cascode gates
.include benches/ac_hold.inc
.options reltol=1e-4

* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(return)/v(forward),
* margin = 180 - |phase of T at crossover, wrapped to +-180|
* Ti = i(into return)/i(into forward)

.control
save all
op
let vout_cm = (v(voutp)+v(voutn))/2
let vx_cm = (v(xp)+v(xn))/2
let cmfb = v(cmfb)
echo vout_cm = $&vout_cm
echo vx_cm = $&vx_cm
echo cmfb = $&cmfb

* an: break between its outputs and the nmos cascode gates
alter @vbgnp[acmag] = 0.5
alter @vbgnn[acmag] = 0.5
alter @vbgnn[acphase] = 180
ac dec 20 10k 20g
let tv = -(v(bgnp)-v(bgnn))/(v(gnp)-v(gnn))
alter @vbgnp[acmag] = 0
alter @vbgnn[acmag] = 0
alter @ibgnp[acmag] = 0.5
alter @ibgnn[acmag] = 0.5
alter @ibgnn[acphase] = 180
ac dec 20 10k 20g
let iret = i(vbgnp)-i(vbgnn)
let ti = iret/(1-iret)
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcan when tdb=0 fall=1
meas ac phan find tph at=$&fcan
let pm_an_deg = 180-abs(phan-360*floor((phan+180)/360))
echo fc_an_hz = $&fcan
echo pm_an_deg = $&pm_an_deg
alter @ibgnp[acmag] = 0
alter @ibgnn[acmag] = 0

* ap: break between its outputs and the pmos cascode gates
alter @vbgpp[acmag] = 0.5
alter @vbgpn[acmag] = 0.5
alter @vbgpn[acphase] = 180
ac dec 20 10k 20g
let tv = -(v(bgpp)-v(bgpn))/(v(gpp)-v(gpn))
alter @vbgpp[acmag] = 0
alter @vbgpn[acmag] = 0
alter @ibgpp[acmag] = 0.5
alter @ibgpn[acmag] = 0.5
alter @ibgpn[acphase] = 180
ac dec 20 10k 20g
let iret = i(vbgpp)-i(vbgpn)
let ti = iret/(1-iret)
let tv = ac3.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcap when tdb=0 fall=1
meas ac phap find tph at=$&fcap
let pm_ap_deg = 180-abs(phap-360*floor((phap+180)/360))
echo fc_ap_hz = $&fcap
echo pm_ap_deg = $&pm_ap_deg
alter @ibgpp[acmag] = 0
alter @ibgpn[acmag] = 0

* an common mode: break between its outputs and its own cmfb sense gates
alter @vsnp[acmag] = 1
alter @vsnn[acmag] = 1
ac dec 20 10k 20g
let tv = -(v(gnp)+v(gnn))/(v(snp)+v(snn))
alter @vsnp[acmag] = 0
alter @vsnn[acmag] = 0
alter @isnp[acmag] = 1
alter @isnn[acmag] = 1
ac dec 20 10k 20g
let iret = i(vsnp)+i(vsnn)
let ti = iret/(2-iret)
let tv = ac5.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fccman when tdb=0 fall=1
meas ac phcman find tph at=$&fccman
let pm_cm_an_deg = 180-abs(phcman-360*floor((phcman+180)/360))
echo fc_cm_an_hz = $&fccman
echo pm_cm_an_deg = $&pm_cm_an_deg
alter @isnp[acmag] = 0
alter @isnn[acmag] = 0

* ap common mode
alter @vspp[acmag] = 1
alter @vspn[acmag] = 1
ac dec 20 10k 20g
let tv = -(v(gpp)+v(gpn))/(v(spp)+v(spn))
alter @vspp[acmag] = 0
alter @vspn[acmag] = 0
alter @ispp[acmag] = 1
alter @ispn[acmag] = 1
ac dec 20 10k 20g
let iret = i(vspp)+i(vspn)
let ti = iret/(2-iret)
let tv = ac7.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fccmap when tdb=0 fall=1
meas ac phcmap find tph at=$&fccmap
let pm_cm_ap_deg = 180-abs(phcmap-360*floor((phcmap+180)/360))
echo fc_cm_ap_hz = $&fccmap
echo pm_cm_ap_deg = $&pm_cm_ap_deg
.endc
.end
