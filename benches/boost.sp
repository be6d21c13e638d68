boost: booster loop gains by double injection at the cascode gates
.param drive_cm=0.6
.include benches/ac_hold.inc
.options reltol=1e-4

* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i(return)/i(forward)
* each booster opens between its outputs (bg*) and the cascode and cmfb sense
* gates (g*), driven apart for its differential loop and together for its cmfb;
* a margin stands only when T is positive and above 1 at the lowest frequency and
* its phase never reaches 180 degrees while |T| > 1; otherwise it reads below zero

.control
save all
op
let vout_cm = (v(voutp)+v(voutn))/2
let vx_cm = (v(xp)+v(xn))/2
let cmfb = v(cmfb)
echo vout_cm = $&vout_cm
echo vx_cm = $&vx_cm
echo cmfb = $&cmfb

set names = ( pm_an_deg pm_ap_deg pm_cm_an_deg pm_cm_ap_deg )
set boosters = ( n p n p )
set phases = ( 180 180 0 0 )
foreach k 1 2 3 4
  set name = $names[$k]
  set b = $boosters[$k]
  set phase = $phases[$k]
  alter @vbg{$b}p[acmag] = 0.5
  alter @vbg{$b}n[acmag] = 0.5
  alter @vbg{$b}n[acphase] = $phase
  ac dec 20 10k 20g
  if $phase = 180
    let tv = -(v(bg{$b}p)-v(bg{$b}n))/(v(g{$b}p)-v(g{$b}n))
  else
    let tv = -(v(bg{$b}p)+v(bg{$b}n))/(v(g{$b}p)+v(g{$b}n))
  end
  set voltplot = $curplot
  alter @vbg{$b}p[acmag] = 0
  alter @vbg{$b}n[acmag] = 0
  alter @ibg{$b}p[acmag] = 0.5
  alter @ibg{$b}n[acmag] = 0.5
  alter @ibg{$b}n[acphase] = $phase
  ac dec 20 10k 20g
  if $phase = 180
    let iret = i(vbg{$b}p)-i(vbg{$b}n)
  else
    let iret = i(vbg{$b}p)+i(vbg{$b}n)
  end
  let ti = iret/(1-iret)
  let tv = {$voltplot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=$&fc
  let pm = 180-abs(phc)
  let lag = abs(tph)*(tdb gt 0)
  if 180-vecmax(lag) lt pm
    let pm = 180-vecmax(lag)
  end
  if real(t[0]) le 1
    let pm = -180
  end
  echo fc_{$name}_hz = $&fc
  echo $name = $&pm
  alter @ibg{$b}p[acmag] = 0
  alter @ibg{$b}n[acmag] = 0
end
.endc
.end
