loop: hold-phase loop gains by double injection, differential and common mode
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

* differential break at the ota inputs
alter @vbxp[acmag] = 0.5
alter @vbxn[acmag] = 0.5
alter @vbxn[acphase] = 180
ac dec 20 1k 10g
let tv = -(v(sxp)-v(sxn))/(v(xp)-v(xn))
alter @vbxp[acmag] = 0
alter @vbxn[acmag] = 0
alter @ibxp[acmag] = 0.5
alter @ibxn[acmag] = 0.5
alter @ibxn[acphase] = 180
ac dec 20 1k 10g
let iret = i(vbxp)-i(vbxn)
let ti = iret/(1-iret)
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=$&fc
let pm_deg = 180-abs(phc-360*floor((phc+180)/360))
echo fc_hz = $&fc
echo pm_deg = $&pm_deg
alter @ibxp[acmag] = 0
alter @ibxn[acmag] = 0

* common-mode break at cmfb
alter @vbcm[acmag] = 1
ac dec 20 1k 10g
let tv = -v(scmfb)/v(cmfb)
alter @vbcm[acmag] = 0
alter @ibcm[acmag] = 1
ac dec 20 1k 10g
let iret = i(vbcm)
let ti = iret/(1-iret)
let tv = ac3.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fccm when tdb=0 fall=1
meas ac phcm find tph at=$&fccm
let pm_cm_deg = 180-abs(phcm-360*floor((phcm+180)/360))
echo fc_cm_hz = $&fccm
echo pm_cm_deg = $&pm_cm_deg
.endc
.end
