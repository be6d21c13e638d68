loop: hold-phase loop gains by double injection, differential and common mode
.param drive_cm=0.6
.include benches/ac_hold.inc
.options reltol=1e-4

* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i(return)/i(forward)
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

* differential break at the ota inputs, common-mode break at cmfb
set names = ( pm_deg pm_cm_deg )
set vplus = ( vbxp vbcm )
set vminus = ( vbxn vbxn )
set iplus = ( ibxp ibcm )
set iminus = ( ibxn ibxn )
set halves = ( 2 1 )
foreach k 1 2
  set name = $names[$k]
  set vp = $vplus[$k]
  set vm = $vminus[$k]
  set ip = $iplus[$k]
  set im = $iminus[$k]
  set sides = $halves[$k]
  if $sides = 2
    alter @{$vp}[acmag] = 0.5
    alter @{$vm}[acmag] = 0.5
    alter @{$vm}[acphase] = 180
  else
    alter @{$vp}[acmag] = 1
  end
  ac dec 20 1k 10g
  if $k = 1
    let tv = -(v(sxp)-v(sxn))/(v(xp)-v(xn))
  else
    let tv = -v(scmfb)/v(cmfb)
  end
  set voltplot = $curplot
  alter @{$vp}[acmag] = 0
  if $sides = 2
    alter @{$vm}[acmag] = 0
    alter @{$im}[acmag] = 0.5
    alter @{$ip}[acmag] = 0.5
    alter @{$im}[acphase] = 180
  else
    alter @{$ip}[acmag] = 1
  end
  ac dec 20 1k 10g
  if $k = 1
    let iret = i(vbxp)-i(vbxn)
  else
    let iret = i(vbcm)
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
  alter @{$ip}[acmag] = 0
  if $sides = 2
    alter @{$im}[acmag] = 0
  end
end
.endc
.end
