sampler switch resistance over 0.32 to 0.88 V
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_in 0 0.3
vxp xp vcm_in 0
vxn xn vcm_in 0

* staircase of 29 levels in each 30 ns window
vsig sig 0 pwl(
+ 0n 0.60 0.5n 0.60 0.6n 0.32 1.25n 0.32 1.35n 0.34 2n 0.34 2.1n 0.36 2.75n 0.36
+ 2.85n 0.38 3.5n 0.38 3.6n 0.40 4.25n 0.40 4.35n 0.42 5n 0.42 5.1n 0.44 5.75n 0.44
+ 5.85n 0.46 6.5n 0.46 6.6n 0.48 7.25n 0.48 7.35n 0.50 8n 0.50 8.1n 0.52 8.75n 0.52
+ 8.85n 0.54 9.5n 0.54 9.6n 0.56 10.25n 0.56 10.35n 0.58 11n 0.58 11.1n 0.60 11.75n 0.60
+ 11.85n 0.62 12.5n 0.62 12.6n 0.64 13.25n 0.64 13.35n 0.66 14n 0.66 14.1n 0.68 14.75n 0.68
+ 14.85n 0.70 15.5n 0.70 15.6n 0.72 16.25n 0.72 16.35n 0.74 17n 0.74 17.1n 0.76 17.75n 0.76
+ 17.85n 0.78 18.5n 0.78 18.6n 0.80 19.25n 0.80 19.35n 0.82 20n 0.82 20.1n 0.84 20.75n 0.84
+ 20.85n 0.86 21.5n 0.86 21.6n 0.88 22.25n 0.88 22.35n 0.60 30n 0.60
+ ) r=0 td=10n

* the two input gates share one boosted gate node, as do the two flip-around gates,
* and its level follows the common mode of the two channels, so the n side takes
* the mirror image around 0.6 V as in use; the output short sees one level on both
bmirror mirror 0 v=time < 66e-9 ? 1.2 - v(sig) : v(sig)
vinp vinp sig 0
vinn vinn mirror 0
voutp voutp sig 0
vshort voutn mirror pwl(0 0 66n 0 66.1n 1m)
vbotp xs1.botp sig 1m
vbotn xs1.botn mirror 1m

* one gate pair per window, each phase low for 8 ns first to charge its bootstrap
* capacitor; each rises 3.2 ns before the first level is read, because the boosted
* gate node takes about 2 ns to settle at ss_hot
vp1d p1d 0 pulse(0 {vdd} 8n 0.1n 0.1n 26n 1u)
vp1d_b p1d_b 0 pulse({vdd} 0 8n 0.1n 0.1n 26n 1u)
vp2l p2l 0 pulse(0 {vdd} 38n 0.1n 0.1n 26n 1u)
vp2l_b p2l_b 0 pulse({vdd} 0 38n 0.1n 0.1n 26n 1u)
vp1e p1e 0 pulse(0 {vdd} 68n 0.1n 0.1n 26n 1u)
vp1e_b p1e_b 0 pulse({vdd} 0 68n 0.1n 0.1n 26n 1u)

xs1 vdd vss vinp vinn xp xn voutp voutn vcm_in p1e p1e_b p1d p1d_b p2l p2l_b sampler

.control
save vbotp#branch vbotn#branch vshort#branch
tran 10p 94n
let r_p = 1m / abs(vbotp#branch)
let r_n = 1m / abs(vbotn#branch)
let r_s = 1m / abs(vshort#branch)
let levels = vector(29)
let window = 0
while window < 5
  if window = 0
    let r = r_p
    let start = 11.2n
  end
  if window = 1
    let r = r_n
    let start = 11.2n
  end
  if window = 2
    let r = r_p
    let start = 41.2n
  end
  if window = 3
    let r = r_n
    let start = 41.2n
  end
  if window = 4
    let r = r_s
    let start = 71.2n
  end
  let j = 0
  while j < 29
    let at = start + j * 0.75n
    meas tran sample find r at=$&at
    let levels[j] = sample
    let j = j + 1
  end
  let low = vecmin(levels)
  let high = vecmax(levels)
  let change = high - low
  if window = 0
    echo r_input_p_min_ohm = $&low
    echo r_input_p_max_ohm = $&high
    echo r_input_p_change_ohm = $&change
  end
  if window = 1
    echo r_input_n_min_ohm = $&low
    echo r_input_n_max_ohm = $&high
    echo r_input_n_change_ohm = $&change
  end
  if window = 2
    echo r_flip_p_min_ohm = $&low
    echo r_flip_p_max_ohm = $&high
    echo r_flip_p_change_ohm = $&change
  end
  if window = 3
    echo r_flip_n_min_ohm = $&low
    echo r_flip_n_max_ohm = $&high
    echo r_flip_n_change_ohm = $&change
  end
  if window = 4
    echo r_short_min_ohm = $&low
    echo r_short_max_ohm = $&high
    echo r_short_change_ohm = $&change
  end
  let window = window + 1
end
.endc

.end
