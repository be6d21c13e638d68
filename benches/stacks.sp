stacks: vds - vdsat of every stack device at zero output and at the swing ends
.param drive_cm=0.6
.include benches/ac_hold.inc
.options reltol=1e-4

.control
set pmos = ( xota.xmain.xm0 xota.xmain.xm1 xota.xmain.xm2 xota.xmain.xm9 xota.xmain.xm10 xota.xmain.xm7 xota.xmain.xm8 )
set pmos = ( $pmos xota.xan.xmt1 xota.xan.xmt2 xota.xan.xmip xota.xan.xmin xota.xan.xmlp xota.xan.xmln xota.xan.xmfp xota.xan.xmfn xota.xan.xmap xota.xan.xman )
set pmos = ( $pmos xota.xap.xmsp xota.xap.xmsn xota.xap.xmcp xota.xap.xmcn )
set plabel = ( main_m0 main_m1 main_m2 main_m9 main_m10 main_m7 main_m8 )
set plabel = ( $plabel an_t1 an_t2 an_ip an_in an_lp an_ln an_fp an_fn an_ap an_an )
set plabel = ( $plabel ap_sp ap_sn ap_cp ap_cn )
set nmos = ( xota.xmain.xm5 xota.xmain.xm6 xota.xmain.xm3 xota.xmain.xm4 xota.xmain.xm3c xota.xmain.xm4c )
set nmos = ( $nmos xota.xan.xmsp xota.xan.xmsn xota.xan.xmcp xota.xan.xmcn )
set nmos = ( $nmos xota.xap.xmt1 xota.xap.xmt2 xota.xap.xmip xota.xap.xmin xota.xap.xmlp xota.xap.xmln xota.xap.xmfp xota.xap.xmfn xota.xap.xmap xota.xap.xman )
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
