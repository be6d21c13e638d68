ota_loop: the ota alone in the hold-phase feedback network, differential loop margin
.include build/spice/bias.spice
.options reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
vpd pd 0 0
vcm_src cm_src 0 0.6
rcmp cm_src vinp 200
rcmn cm_src vinn 200
xbias vdd vss iref pd vinp vinn vbn vbnc vbp vbpc vbias_cm vcm_in vcm_out bias

* hold phase: c2 shares C1 onto cmfb, c1 open
vc1 c1 0 0
vc1_b c1_b 0 {vdd}
vc2 c2 0 {vdd}
vc2_b c2_b 0 0

xota vdd vss xp xn voutp voutn cmfb scmfb vcm_out vbias_cm vbn vbnc vbp vbpc c1 c1_b c2 c2_b
+ gnp gnn gnp gnn gpp gpn gpp gpn ota

* flip-around capacitors from each output back to the opposite input, with the
* input node's switch and wiring capacitance as a small cap_cmim
xcfp voutp sxn cap_cmim w=18.2u l=18.2u
xcfn voutn sxp cap_cmim w=18.2u l=18.2u
xcip xp vss cap_cmim w=5.4u l=5.4u
xcin xn vss cap_cmim w=5.4u l=5.4u
xloadp voutp vss cap_cmim w=25.8u l=25.8u
xloadn voutn vss cap_cmim w=25.8u l=25.8u

* break at the ota inputs
vbxp xp sxp dc 0 ac 0
vbxn xn sxn dc 0 ac 0
ibxp 0 xp dc 0 ac 0
ibxn 0 xn dc 0 ac 0
vbcm cmfb scmfb dc 0 ac 0

* dc-only fixtures for the charge that the hold phase keeps: each output
* to the input it feeds back to, shifted by vcm_in - vcm_out, and cmfb at the output
* level less the voltage on C1
lfxp voutp fxp 1t
efxp xn fxp vcm_in vcm_out 1
lfxn voutn fxn 1t
efxn xp fxn vcm_in vcm_out 1
bfcm fcm 0 v=(v(voutp)+v(voutn))/2-v(vcm_out)+v(vbias_cm)
lfcm fcm cmfb 1t

.control
save all
op
let vout_cm = (v(voutp)+v(voutn))/2
let vx_cm = (v(xp)+v(xn))/2
echo vout_cm = $&vout_cm
echo vx_cm = $&vx_cm

* T = (Tv Ti - 1) / (Tv + Ti + 2); a margin stands only when T is positive
* and above 1 at the lowest frequency and its phase never reaches 180 degrees
* while |T| > 1, otherwise it reads below zero
alter @vbxp[acmag] = 0.5
alter @vbxn[acmag] = 0.5
alter @vbxn[acphase] = 180
ac dec 20 1k 10g
let tv = -(v(sxp)-v(sxn))/(v(xp)-v(xn))
set voltplot = $curplot
alter @vbxp[acmag] = 0
alter @vbxn[acmag] = 0
alter @ibxp[acmag] = 0.5
alter @ibxn[acmag] = 0.5
alter @ibxn[acphase] = 180
ac dec 20 1k 10g
let iret = i(vbxp)-i(vbxn)
let ti = iret/(1-iret)
let tv = {$voltplot}.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=$&fc
let pm_deg = 180-abs(phc)
let lag = abs(tph)*(tdb gt 0)
if 180-vecmax(lag) lt pm_deg
  let pm_deg = 180-vecmax(lag)
end
if real(t[0]) le 1
  let pm_deg = -180
end
echo fc_hz = $&fc
echo pm_deg = $&pm_deg
.endc
.end
