stacks: vds - vdsat of every stack device at zero output and at the swing ends
.include benches/ac_hold.inc
.options reltol=1e-4

.control
set pmos = ( xmain.xm0 xmain.xm1 xmain.xm2 xmain.xm9 xmain.xm10 xmain.xm7 xmain.xm8 )
set pmos = ( $pmos xan.xmt1 xan.xmt2 xan.xmip xan.xmin xan.xmlp xan.xmln xan.xmfp xan.xmfn xan.xmap xan.xman )
set pmos = ( $pmos xap.xmsp xap.xmsn xap.xmcp xap.xmcn )
set plabel = ( main_m0 main_m1 main_m2 main_m9 main_m10 main_m7 main_m8 )
set plabel = ( $plabel an_t1 an_t2 an_ip an_in an_lp an_ln an_fp an_fn an_ap an_an )
set plabel = ( $plabel ap_sp ap_sn ap_cp ap_cn )
set nmos = ( xmain.xm5 xmain.xm6 xmain.xm3 xmain.xm4 xmain.xm3c xmain.xm4c )
set nmos = ( $nmos xan.xmsp xan.xmsn xan.xmcp xan.xmcn )
set nmos = ( $nmos xap.xmt1 xap.xmt2 xap.xmip xap.xmin xap.xmlp xap.xmln xap.xmfp xap.xmfn xap.xmap xap.xman )
set nlabel = ( main_m5 main_m6 main_m3 main_m4 main_m3c main_m4c )
set nlabel = ( $nlabel an_sp an_sn an_cp an_cn )
set nlabel = ( $nlabel ap_t1 ap_t2 ap_ip ap_in ap_lp ap_ln ap_fp ap_fn ap_ap ap_an )

save voutp voutn
foreach dev $pmos
  save @n.{$dev}.nsg13_lv_pmos[vds] @n.{$dev}.nsg13_lv_pmos[vdss]
end
foreach dev $nmos
  save @n.{$dev}.nsg13_lv_nmos[vds] @n.{$dev}.nsg13_lv_nmos[vdss]
end

* the swing ends are reached by sweeping out from zero, as in dcgain
dc vsw 0 0.25 0.01
dc vsw 0 -0.25 -0.01

set sweeps = ( dc1 dc1 dc2 )
set marks = ( 0 25 25 )
set points = ( zero pos neg )
foreach k 1 2 3
  setplot $sweeps[$k]
  set row = $marks[$k]
  set point = $points[$k]
  let vod = v(voutp)[$row] - v(voutn)[$row]
  echo vod_{$point}_v = $&vod
  let i = 1
  while i <= $#pmos
    set dev = $pmos[$&i]
    let margin = abs(@n.{$dev}.nsg13_lv_pmos[vds][$row]) - abs(@n.{$dev}.nsg13_lv_pmos[vdss][$row])
    echo margin_{$point}_{$plabel[$&i]}_v = $&margin
    let i = i + 1
  end
  let i = 1
  while i <= $#nmos
    set dev = $nmos[$&i]
    let margin = @n.{$dev}.nsg13_lv_nmos[vds][$row] - @n.{$dev}.nsg13_lv_nmos[vdss][$row]
    echo margin_{$point}_{$nlabel[$&i]}_v = $&margin
    let i = i + 1
  end
end
.endc
.end
