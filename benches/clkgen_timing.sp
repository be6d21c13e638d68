clkgen phase timing with the sampler as its load
.options method=gear reltol=1e-4

vdd vdd 0 pwl(0 0 100n {vdd})
vsampler vdd_sampler vdd 0
vss vss 0 0

* bench phases, 24 ns high and 1 ns apart at the 50% points
vp1 p1_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 23.9n 50n)
vp2 p2_source 0 pulse(0 {vdd} 26n 0.1n 0.1n 23.9n 50n)
rp1 p1_source p1 100
rp2 p2_source p2 100

* run rises 0.15 ns after the ninth p1 edge, as the start-up count would raise it
vrun run 0 pwl(0 0 401.15n 0 401.25n {vdd})

xclk vdd vss p1 p2 run p1e p1e_b p1d p1d_b p2l p2l_b c1 c1_b c2 c2_b clkgen

* sampler with a stand-in for the source, the ota and the next stage
* every fixed level ramps with vdd, so the operating point at zero converges
vin_p in_p 0 pwl(0 0 100n 0.85)
vin_n in_n 0 pwl(0 0 100n 0.35)
rin_p in_p vinp 200
rin_n in_n vinn 200
vcm vcm_in 0 pwl(0 0 100n 0.3)
cxp xp 0 0.14p
cxn xn 0 0.14p
vout_p out_p 0 pwl(0 0 100n 0.6)
vout_n out_n 0 pwl(0 0 100n 0.6)
rout_p out_p voutp 100
rout_n out_n voutn 100
cload_p voutp 0 1p
cload_n voutn 0 1p
xsampler vdd_sampler vss vinp vinn xp xn voutp voutn vcm_in p1e p1e_b p1d p1d_b p2l p2l_b sampler

* four cmfb switches on each c line
xc1n1 mid c1 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1n2 mid c1 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1n3 mid c1 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1n4 mid c1 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1p1 mid c1_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1p2 mid c1_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1p3 mid c1_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1p4 mid c1_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2n1 mid c2 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2n2 mid c2 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2n3 mid c2 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2n4 mid c2 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2p1 mid c2_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2p2 mid c2_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2p3 mid c2_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2p4 mid c2_b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmid mid 0 pwl(0 0 100n 0.6)

.save p1 p2 run p1e p1e_b p1d p1d_b p2l p2l_b c1 c1_b c2 c2_b i(vdd) i(vsampler) v(xsampler.boot_flip) v(xsampler.boot_in)
.tran 5p 560n

* reset state, after the supply ramp and before run
.meas tran reset_p1e_min_v min v(p1e) from=150n to=400n
.meas tran reset_p1d_max_v max v(p1d) from=150n to=400n
.meas tran reset_p2l_max_v max v(p2l) from=150n to=400n
.meas tran reset_c1_swing_v pp v(c1) from=150n to=400n
.meas tran reset_c2_swing_v pp v(c2) from=150n to=400n

* tenth period, run high
.meas tran p1_fall when v(p1)='0.5*vdd' fall=1 from=470n
.meas tran p1e_fall when v(p1e)='0.5*vdd' fall=1 from=470n
.meas tran p1e_b_rise when v(p1e_b)='0.5*vdd' rise=1 from=470n
.meas tran p1d_fall when v(p1d)='0.5*vdd' fall=1 from=470n
.meas tran p1d_b_rise when v(p1d_b)='0.5*vdd' rise=1 from=470n
.meas tran p2_rise when v(p2)='0.5*vdd' rise=1 from=470n
.meas tran p2l_rise when v(p2l)='0.5*vdd' rise=1 from=470n
.meas tran p2l_b_fall when v(p2l_b)='0.5*vdd' fall=1 from=470n
.meas tran flip_gate_rise when v(xsampler.boot_flip)='0.6+0.5*vdd' rise=1 from=470n
.meas tran p2_fall when v(p2)='0.5*vdd' fall=1 from=490n
.meas tran p2l_fall when v(p2l)='0.5*vdd' fall=1 from=490n
.meas tran p1_rise when v(p1)='0.5*vdd' rise=1 from=490n
.meas tran p1e_rise when v(p1e)='0.5*vdd' rise=1 from=490n
.meas tran p1d_rise when v(p1d)='0.5*vdd' rise=1 from=490n

.meas tran c1_fall when v(c1)='0.5*vdd' fall=1 from=470n
.meas tran c1_b_rise when v(c1_b)='0.5*vdd' rise=1 from=470n
.meas tran c2_rise when v(c2)='0.5*vdd' rise=1 from=470n
.meas tran c2_b_fall when v(c2_b)='0.5*vdd' fall=1 from=470n
.meas tran c2_fall when v(c2)='0.5*vdd' fall=1 from=490n
.meas tran c1_rise when v(c1)='0.5*vdd' rise=1 from=490n
.meas tran c1_low when v(c1)='0.1*vdd' fall=1 from=470n
.meas tran c2_start when v(c2)='0.1*vdd' rise=1 from=470n
.meas tran c2_low when v(c2)='0.1*vdd' fall=1 from=490n
.meas tran c1_start when v(c1)='0.1*vdd' rise=1 from=490n

.meas tran sampling_delay_ps param='(p1e_fall - p1_fall) * 1e12'
.meas tran p1e_to_p1d_ps param='(p1d_fall - p1e_fall) * 1e12'
.meas tran p1d_to_p2l_ps param='(p2l_rise - p1d_fall) * 1e12'
.meas tran p2_to_p2l_ns param='(p2l_rise - p2_rise) * 1e9'
.meas tran p2_to_flip_gate_ns param='(flip_gate_rise - p2_rise) * 1e9'
.meas tran p2l_to_p1e_ps param='(p1e_rise - p2l_fall) * 1e12'
.meas tran p2l_to_p1d_ps param='(p1d_rise - p2l_fall) * 1e12'
.meas tran c1_c2_gap_ps param='(c2_start - c1_low) * 1e12'
.meas tran c2_c1_gap_ps param='(c1_start - c2_low) * 1e12'
.meas tran skew_p1e_ps param='(p1e_b_rise - p1e_fall) * 1e12'
.meas tran skew_p1d_ps param='(p1d_b_rise - p1d_fall) * 1e12'
.meas tran skew_p2l_ps param='(p2l_b_fall - p2l_rise) * 1e12'
.meas tran skew_c1_ps param='(c1_b_rise - c1_fall) * 1e12'
.meas tran skew_c2_ps param='(c2_b_fall - c2_rise) * 1e12'

* supply current over two periods
.meas tran clkgen_ua avg par('-1e6 * (i(vdd) - i(vsampler))') from=451.05n to=551.05n
.meas tran switch_drive_ua avg par('-1e6 * i(vsampler)') from=451.05n to=551.05n

.end
