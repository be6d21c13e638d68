hold: six held samples of a staircase after start-up
.include spice/samplehold.spice
.include benches/supplies.inc
.options method=gear reltol=1e-4

* 20 MHz, P1 high 1.05 to 25.05 ns, P2 26.05 to 50.05 ns
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 23.9n 50n)
vp2 p2s 0 pulse(0 {vdd} 26n 100p 100p 23.9n 50n)

* run rises with P1 after eight periods
vrun runs 0 pwl(0 0 401n 0 401.1n {vdd})

* differential staircase around 0.6 V, each level sampled once from 425 ns
vinp vinps 0 pwl(0 0.825 437n 0.825 437.1n 0.4 487n 0.4 487.1n 0.725 537n 0.725 537.1n 0.525 587n 0.525 587.1n 0.85 637n 0.85 637.1n 0.35)
vinn vinns 0 pwl(0 0.375 437n 0.375 437.1n 0.8 487n 0.8 487.1n 0.475 537n 0.475 537.1n 0.675 587n 0.675 587.1n 0.35 637n 0.35 637.1n 0.85)

.control
save v(voutp) v(voutn) i(vdd) v(vdd) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbias_cm) v(xdut.vcm_in) v(xdut.vcm_out) v(xdut.xp) v(xdut.xn) v(xdut.cmfb)
tran 20p 700n
let vdiff = v(voutp)-v(voutn)
let vcm = (v(voutp)+v(voutn))/2
let xcm = (v(xdut.xp)+v(xdut.xn))/2

* held value at the end of each hold against the sampled level
let level = vector(6)
let level[0] = 0.45
let level[1] = -0.4
let level[2] = 0.25
let level[3] = -0.15
let level[4] = 0.5
let level[5] = -0.5
let worst = 0
let k = 0
while k < 6
  let tk = 449.5e-9 + k*50e-9
  meas tran held find vdiff at=$&tk
  let e = abs(held - level[k])
  if e > worst
    let worst = e
  end
  let k = k + 1
end
let err_mv = worst*1000
echo err_mv = $&err_mv

* supply power over five periods after start-up
meas tran idd avg i(vdd) from=450n to=700n
let power_mw = -idd*v(vdd)[length(v(vdd))-1]*1000
echo power_mw = $&power_mw

* operating point at the end of the last hold
meas tran vout_cm find vcm at=699.5n
meas tran vx_cm find xcm at=699.5n
meas tran cmfb find v(xdut.cmfb) at=699.5n
echo vout_cm = $&vout_cm
echo vx_cm = $&vx_cm
echo cmfb = $&cmfb

* start-up: last hold end at which a bias is still 1 mV from its final value, or the
* output common mode 2 mV, because the held signal itself moves it by about 1 mV
let tsettle = 100e-9
let k = 1
while k < 14
  let tk = k*50e-9 - 0.5e-9
  let off = 0
  foreach node xdut.vbn xdut.vbnc xdut.vbp xdut.vbpc xdut.vbias_cm xdut.vcm_in xdut.vcm_out xdut.cmfb
    meas tran now find v($node) at=$&tk
    meas tran fin find v($node) at=699.5n
    if abs(now - fin) > 1e-3
      let off = 1
    end
  end
  meas tran cmnow find vcm at=$&tk
  if abs(cmnow - vout_cm) > 2e-3
    let off = 1
  end
  if off > 0
    let tsettle = tk + 50e-9
  end
  let k = k + 1
end
let startup_ns = (tsettle - 100e-9)*1e9
echo startup_ns = $&startup_ns
.endc
.end
