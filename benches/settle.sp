settle: -0.5 V to +0.5 V step, then one 200 ns hold
.include spice/samplehold.spice
.include benches/supplies.inc
.options method=gear reltol=1e-4

* ten sampling phases, nine short holds, then a hold from 476.05 ns to 676.05 ns
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 23.9n 50n 10)
vp2 p2s p2long pulse(0 {vdd} 26n 100p 100p 23.9n 50n 9)
vp2long p2long 0 pwl(0 0 476n 0 476.1n {vdd} 676n {vdd} 676.1n 0)
vrun runs 0 pwl(0 0 401n 0 401.1n {vdd})
vpd pds 0 0

* -0.5 V held at 425 ns, then +0.5 V sampled at 475.05 ns
vinp vinps 0 pwl(0 0.35 437n 0.35 437.1n 0.85)
vinn vinns 0 pwl(0 0.85 437n 0.85 437.1n 0.35)

.control
save v(voutp) v(voutn)

* every node starts at zero, as the supplies ramp from zero
tran 10p 677n 0 10p uic
let vdiff = v(voutp)-v(voutn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vdiff
meas tran held find vdiff at=675.5n
echo held_v = $&held
.endc
.end
