v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -840 0 0 {name=p3 lab=vinp}
C {ipin.sym} -400 -810 0 0 {name=p4 lab=vinn}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=xp}
C {iopin.sym} -400 -750 0 0 {name=p6 lab=xn}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=voutp}
C {iopin.sym} -400 -690 0 0 {name=p8 lab=voutn}
C {ipin.sym} -400 -660 0 0 {name=p9 lab=vcm_in}
C {ipin.sym} -400 -630 0 0 {name=p10 lab=p1e}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=p1e_b}
C {ipin.sym} -400 -570 0 0 {name=p12 lab=p1d}
C {ipin.sym} -400 -540 0 0 {name=p13 lab=p1d_b}
C {ipin.sym} -400 -510 0 0 {name=p14 lab=p2l}
C {ipin.sym} -400 -480 0 0 {name=p15 lab=p2l_b}
T {sampling capacitors} -20 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=Cxn model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=xn}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=botp}
T {0.50 pF, vinp in p1d, voutp in p2l} 20 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=Cxp model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 300 -570 0 0 {name=l4 lab=botn}
T {0.50 pF, vinn in p1d, voutn in p2l} 320 -555 0 0 0.2 0.2 {}
T {top-plate switches} 580 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=Mtop_xn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 -600 0 0 {name=l5 lab=p1e}
C {lab_pin.sym} 620 -630 0 1 {name=l6 lab=xn}
C {lab_pin.sym} 620 -570 0 1 {name=l7 lab=vcm_in}
C {lab_pin.sym} 620 -600 0 1 {name=l8 lab=vss}
T {passes vcm_in only, 1 kohm at ss_cold, tracking tau 0.7 ns} 580 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=Mtop_xp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 880 -600 0 0 {name=l9 lab=p1e}
C {lab_pin.sym} 920 -630 0 1 {name=l10 lab=xp}
C {lab_pin.sym} 920 -570 0 1 {name=l11 lab=vcm_in}
C {lab_pin.sym} 920 -600 0 1 {name=l12 lab=vss}
T {wire loads} 1180 -700 0 0 0.2 0.2 {}
C {capa.sym} 1200 -600 0 0 {name=Cw_xp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -630 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 1200 -570 0 0 {name=l14 lab=vss}
C {capa.sym} 1350 -600 0 0 {name=Cw_xn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 -630 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1350 -570 0 0 {name=l16 lab=vss}
C {capa.sym} 1500 -600 0 0 {name=Cw_botp m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -630 0 0 {name=l17 lab=botp}
C {lab_pin.sym} 1500 -570 0 0 {name=l18 lab=vss}
T {includes the MIM bottom-plate parasitic} 1520 -555 0 0 0.2 0.2 {}
C {capa.sym} 1650 -600 0 0 {name=Cw_botn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 -630 0 0 {name=l19 lab=botn}
C {lab_pin.sym} 1650 -570 0 0 {name=l20 lab=vss}
C {capa.sym} 1800 -600 0 0 {name=Cw_voutp m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -630 0 0 {name=l21 lab=voutp}
C {lab_pin.sym} 1800 -570 0 0 {name=l22 lab=vss}
C {capa.sym} 1950 -600 0 0 {name=Cw_voutn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1950 -630 0 0 {name=l23 lab=voutn}
C {lab_pin.sym} 1950 -570 0 0 {name=l24 lab=vss}
T {input gate, vinp side, NMOS gate boosted} -20 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mnpass_inp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=boot_inp}
C {lab_pin.sym} 20 -130 0 1 {name=l26 lab=vinp}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=botp}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=vss}
T {gate held 0.87 vdd above the signal, so minimum length, 158 to 177 ohm at ss_cold} -20 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mppass_inp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 280 -100 0 0 {name=l29 lab=p1d_b}
C {lab_pin.sym} 320 -130 0 1 {name=l30 lab=botp}
C {lab_pin.sym} 320 -70 0 1 {name=l31 lab=vinp}
C {lab_pin.sym} 320 -100 0 1 {name=l32 lab=vdd}
T {offsets the body effect at the top} 280 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Cboot_inp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l33 lab=cap_top_inp}
C {lab_pin.sym} 600 -70 0 0 {name=l34 lab=cap_bottom_inp}
T {150 fF, about 7x the load on the boosted gate} 620 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Mtrack_inp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 -100 0 0 {name=l35 lab=boot_inp}
C {lab_pin.sym} 920 -130 0 1 {name=l36 lab=cap_bottom_inp}
C {lab_pin.sym} 920 -70 0 1 {name=l37 lab=vinp}
C {lab_pin.sym} 920 -100 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Mreset_inp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1180 -100 0 0 {name=l39 lab=p1d_b}
C {lab_pin.sym} 1220 -130 0 1 {name=l40 lab=cap_bottom_inp}
C {lab_pin.sym} 1220 -70 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mcharge_inp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 100 0 0 {name=l43 lab=boot_inp}
C {lab_pin.sym} 20 70 0 1 {name=l44 lab=cap_top_inp}
C {lab_pin.sym} 20 130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l46 lab=cap_top_inp}
T {well on the boosted node} -20 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mboost_inp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 100 0 0 {name=l47 lab=pgate_inp}
C {lab_pin.sym} 320 70 0 1 {name=l48 lab=cap_top_inp}
C {lab_pin.sym} 320 130 0 1 {name=l49 lab=boot_inp}
C {lab_pin.sym} 320 100 0 1 {name=l50 lab=cap_top_inp}
T {well on the boosted node} 280 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mcascode_inp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 100 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l52 lab=boot_inp}
C {lab_pin.sym} 620 130 0 1 {name=l53 lab=pulldown_inp}
C {lab_pin.sym} 620 100 0 1 {name=l54 lab=vss}
T {keeps the pull-down within vdd} 580 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mpulldown_inp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 100 0 0 {name=l55 lab=p1d_b}
C {lab_pin.sym} 920 70 0 1 {name=l56 lab=pulldown_inp}
C {lab_pin.sym} 920 130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mfollow_inp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1180 100 0 0 {name=l59 lab=boot_inp}
C {lab_pin.sym} 1220 70 0 1 {name=l60 lab=pgate_inp}
C {lab_pin.sym} 1220 130 0 1 {name=l61 lab=cap_bottom_inp}
C {lab_pin.sym} 1220 100 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mstart_inp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 300 0 0 {name=l63 lab=p1d}
C {lab_pin.sym} 20 270 0 1 {name=l64 lab=pgate_inp}
C {lab_pin.sym} 20 330 0 1 {name=l65 lab=cap_bottom_inp}
C {lab_pin.sym} 20 300 0 1 {name=l66 lab=vss}
T {turns Mboost on while the capacitor bottom is low} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mrelease_inp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 300 0 0 {name=l67 lab=p1d}
C {lab_pin.sym} 320 270 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l69 lab=pgate_inp}
C {lab_pin.sym} 320 300 0 1 {name=l70 lab=vdd}
T {input gate, vinn side} -20 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mnpass_inn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=boot_inn}
C {lab_pin.sym} 20 470 0 1 {name=l72 lab=vinn}
C {lab_pin.sym} 20 530 0 1 {name=l73 lab=botn}
C {lab_pin.sym} 20 500 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mppass_inn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 280 500 0 0 {name=l75 lab=p1d_b}
C {lab_pin.sym} 320 470 0 1 {name=l76 lab=botn}
C {lab_pin.sym} 320 530 0 1 {name=l77 lab=vinn}
C {lab_pin.sym} 320 500 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=Cboot_inn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l79 lab=cap_top_inn}
C {lab_pin.sym} 600 530 0 0 {name=l80 lab=cap_bottom_inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mtrack_inn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 500 0 0 {name=l81 lab=boot_inn}
C {lab_pin.sym} 920 470 0 1 {name=l82 lab=cap_bottom_inn}
C {lab_pin.sym} 920 530 0 1 {name=l83 lab=vinn}
C {lab_pin.sym} 920 500 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mreset_inn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1180 500 0 0 {name=l85 lab=p1d_b}
C {lab_pin.sym} 1220 470 0 1 {name=l86 lab=cap_bottom_inn}
C {lab_pin.sym} 1220 530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mcharge_inn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 700 0 0 {name=l89 lab=boot_inn}
C {lab_pin.sym} 20 670 0 1 {name=l90 lab=cap_top_inn}
C {lab_pin.sym} 20 730 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l92 lab=cap_top_inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=Mboost_inn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 700 0 0 {name=l93 lab=pgate_inn}
C {lab_pin.sym} 320 670 0 1 {name=l94 lab=cap_top_inn}
C {lab_pin.sym} 320 730 0 1 {name=l95 lab=boot_inn}
C {lab_pin.sym} 320 700 0 1 {name=l96 lab=cap_top_inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mcascode_inn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 700 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 620 670 0 1 {name=l98 lab=boot_inn}
C {lab_pin.sym} 620 730 0 1 {name=l99 lab=pulldown_inn}
C {lab_pin.sym} 620 700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=Mpulldown_inn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 700 0 0 {name=l101 lab=p1d_b}
C {lab_pin.sym} 920 670 0 1 {name=l102 lab=pulldown_inn}
C {lab_pin.sym} 920 730 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=Mfollow_inn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1180 700 0 0 {name=l105 lab=boot_inn}
C {lab_pin.sym} 1220 670 0 1 {name=l106 lab=pgate_inn}
C {lab_pin.sym} 1220 730 0 1 {name=l107 lab=cap_bottom_inn}
C {lab_pin.sym} 1220 700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mstart_inn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 900 0 0 {name=l109 lab=p1d}
C {lab_pin.sym} 20 870 0 1 {name=l110 lab=pgate_inn}
C {lab_pin.sym} 20 930 0 1 {name=l111 lab=cap_bottom_inn}
C {lab_pin.sym} 20 900 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=Mrelease_inn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 900 0 0 {name=l113 lab=p1d}
C {lab_pin.sym} 320 870 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l115 lab=pgate_inn}
C {lab_pin.sym} 320 900 0 1 {name=l116 lab=vdd}
T {flip-around gate, voutp side} -20 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mnpass_flipp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -20 1100 0 0 {name=l117 lab=boot_flipp}
C {lab_pin.sym} 20 1070 0 1 {name=l118 lab=voutp}
C {lab_pin.sym} 20 1130 0 1 {name=l119 lab=botp}
C {lab_pin.sym} 20 1100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=Mppass_flipp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 280 1100 0 0 {name=l121 lab=p2l_b}
C {lab_pin.sym} 320 1070 0 1 {name=l122 lab=botp}
C {lab_pin.sym} 320 1130 0 1 {name=l123 lab=voutp}
C {lab_pin.sym} 320 1100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=Cboot_flipp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l125 lab=cap_top_flipp}
C {lab_pin.sym} 600 1130 0 0 {name=l126 lab=cap_bottom_flipp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mtrack_flipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 1100 0 0 {name=l127 lab=boot_flipp}
C {lab_pin.sym} 920 1070 0 1 {name=l128 lab=cap_bottom_flipp}
C {lab_pin.sym} 920 1130 0 1 {name=l129 lab=voutp}
C {lab_pin.sym} 920 1100 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=Mreset_flipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1180 1100 0 0 {name=l131 lab=p2l_b}
C {lab_pin.sym} 1220 1070 0 1 {name=l132 lab=cap_bottom_flipp}
C {lab_pin.sym} 1220 1130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mcharge_flipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 1300 0 0 {name=l135 lab=boot_flipp}
C {lab_pin.sym} 20 1270 0 1 {name=l136 lab=cap_top_flipp}
C {lab_pin.sym} 20 1330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l138 lab=cap_top_flipp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=Mboost_flipp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 1300 0 0 {name=l139 lab=pgate_flipp}
C {lab_pin.sym} 320 1270 0 1 {name=l140 lab=cap_top_flipp}
C {lab_pin.sym} 320 1330 0 1 {name=l141 lab=boot_flipp}
C {lab_pin.sym} 320 1300 0 1 {name=l142 lab=cap_top_flipp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=Mcascode_flipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1300 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 620 1270 0 1 {name=l144 lab=boot_flipp}
C {lab_pin.sym} 620 1330 0 1 {name=l145 lab=pulldown_flipp}
C {lab_pin.sym} 620 1300 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=Mpulldown_flipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 1300 0 0 {name=l147 lab=p2l_b}
C {lab_pin.sym} 920 1270 0 1 {name=l148 lab=pulldown_flipp}
C {lab_pin.sym} 920 1330 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Mfollow_flipp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1180 1300 0 0 {name=l151 lab=boot_flipp}
C {lab_pin.sym} 1220 1270 0 1 {name=l152 lab=pgate_flipp}
C {lab_pin.sym} 1220 1330 0 1 {name=l153 lab=cap_bottom_flipp}
C {lab_pin.sym} 1220 1300 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mstart_flipp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 1500 0 0 {name=l155 lab=p2l}
C {lab_pin.sym} 20 1470 0 1 {name=l156 lab=pgate_flipp}
C {lab_pin.sym} 20 1530 0 1 {name=l157 lab=cap_bottom_flipp}
C {lab_pin.sym} 20 1500 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Mrelease_flipp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 1500 0 0 {name=l159 lab=p2l}
C {lab_pin.sym} 320 1470 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 320 1530 0 1 {name=l161 lab=pgate_flipp}
C {lab_pin.sym} 320 1500 0 1 {name=l162 lab=vdd}
T {flip-around gate, voutn side} -20 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Mnpass_flipn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -20 1700 0 0 {name=l163 lab=boot_flipn}
C {lab_pin.sym} 20 1670 0 1 {name=l164 lab=voutn}
C {lab_pin.sym} 20 1730 0 1 {name=l165 lab=botn}
C {lab_pin.sym} 20 1700 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1700 0 0 {name=Mppass_flipn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 280 1700 0 0 {name=l167 lab=p2l_b}
C {lab_pin.sym} 320 1670 0 1 {name=l168 lab=botn}
C {lab_pin.sym} 320 1730 0 1 {name=l169 lab=voutn}
C {lab_pin.sym} 320 1700 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=Cboot_flipn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l171 lab=cap_top_flipn}
C {lab_pin.sym} 600 1730 0 0 {name=l172 lab=cap_bottom_flipn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=Mtrack_flipn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 1700 0 0 {name=l173 lab=boot_flipn}
C {lab_pin.sym} 920 1670 0 1 {name=l174 lab=cap_bottom_flipn}
C {lab_pin.sym} 920 1730 0 1 {name=l175 lab=voutn}
C {lab_pin.sym} 920 1700 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=Mreset_flipn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1180 1700 0 0 {name=l177 lab=p2l_b}
C {lab_pin.sym} 1220 1670 0 1 {name=l178 lab=cap_bottom_flipn}
C {lab_pin.sym} 1220 1730 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1700 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=Mcharge_flipn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 1900 0 0 {name=l181 lab=boot_flipn}
C {lab_pin.sym} 20 1870 0 1 {name=l182 lab=cap_top_flipn}
C {lab_pin.sym} 20 1930 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l184 lab=cap_top_flipn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=Mboost_flipn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 1900 0 0 {name=l185 lab=pgate_flipn}
C {lab_pin.sym} 320 1870 0 1 {name=l186 lab=cap_top_flipn}
C {lab_pin.sym} 320 1930 0 1 {name=l187 lab=boot_flipn}
C {lab_pin.sym} 320 1900 0 1 {name=l188 lab=cap_top_flipn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=Mcascode_flipn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1900 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 620 1870 0 1 {name=l190 lab=boot_flipn}
C {lab_pin.sym} 620 1930 0 1 {name=l191 lab=pulldown_flipn}
C {lab_pin.sym} 620 1900 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=Mpulldown_flipn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 1900 0 0 {name=l193 lab=p2l_b}
C {lab_pin.sym} 920 1870 0 1 {name=l194 lab=pulldown_flipn}
C {lab_pin.sym} 920 1930 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 920 1900 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=Mfollow_flipn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1180 1900 0 0 {name=l197 lab=boot_flipn}
C {lab_pin.sym} 1220 1870 0 1 {name=l198 lab=pgate_flipn}
C {lab_pin.sym} 1220 1930 0 1 {name=l199 lab=cap_bottom_flipn}
C {lab_pin.sym} 1220 1900 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mstart_flipn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 2100 0 0 {name=l201 lab=p2l}
C {lab_pin.sym} 20 2070 0 1 {name=l202 lab=pgate_flipn}
C {lab_pin.sym} 20 2130 0 1 {name=l203 lab=cap_bottom_flipn}
C {lab_pin.sym} 20 2100 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=Mrelease_flipn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 2100 0 0 {name=l205 lab=p2l}
C {lab_pin.sym} 320 2070 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 320 2130 0 1 {name=l207 lab=pgate_flipn}
C {lab_pin.sym} 320 2100 0 1 {name=l208 lab=vdd}
T {output short} -20 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=Mnpass_short l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -20 2300 0 0 {name=l209 lab=boot_short}
C {lab_pin.sym} 20 2270 0 1 {name=l210 lab=voutp}
C {lab_pin.sym} 20 2330 0 1 {name=l211 lab=voutn}
C {lab_pin.sym} 20 2300 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=Mppass_short l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 280 2300 0 0 {name=l213 lab=p1e_b}
C {lab_pin.sym} 320 2270 0 1 {name=l214 lab=voutn}
C {lab_pin.sym} 320 2330 0 1 {name=l215 lab=voutp}
C {lab_pin.sym} 320 2300 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 2300 0 0 {name=Cboot_short model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l217 lab=cap_top_short}
C {lab_pin.sym} 600 2330 0 0 {name=l218 lab=cap_bottom_short}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=Mtrack_short l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 2300 0 0 {name=l219 lab=boot_short}
C {lab_pin.sym} 920 2270 0 1 {name=l220 lab=cap_bottom_short}
C {lab_pin.sym} 920 2330 0 1 {name=l221 lab=voutp}
C {lab_pin.sym} 920 2300 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=Mreset_short l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1180 2300 0 0 {name=l223 lab=p1e_b}
C {lab_pin.sym} 1220 2270 0 1 {name=l224 lab=cap_bottom_short}
C {lab_pin.sym} 1220 2330 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1220 2300 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=Mcharge_short l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 2500 0 0 {name=l227 lab=boot_short}
C {lab_pin.sym} 20 2470 0 1 {name=l228 lab=cap_top_short}
C {lab_pin.sym} 20 2530 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 20 2500 0 1 {name=l230 lab=cap_top_short}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2500 0 0 {name=Mboost_short l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 2500 0 0 {name=l231 lab=pgate_short}
C {lab_pin.sym} 320 2470 0 1 {name=l232 lab=cap_top_short}
C {lab_pin.sym} 320 2530 0 1 {name=l233 lab=boot_short}
C {lab_pin.sym} 320 2500 0 1 {name=l234 lab=cap_top_short}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=Mcascode_short l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 2500 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 620 2470 0 1 {name=l236 lab=boot_short}
C {lab_pin.sym} 620 2530 0 1 {name=l237 lab=pulldown_short}
C {lab_pin.sym} 620 2500 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=Mpulldown_short l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 2500 0 0 {name=l239 lab=p1e_b}
C {lab_pin.sym} 920 2470 0 1 {name=l240 lab=pulldown_short}
C {lab_pin.sym} 920 2530 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 920 2500 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=Mfollow_short l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1180 2500 0 0 {name=l243 lab=boot_short}
C {lab_pin.sym} 1220 2470 0 1 {name=l244 lab=pgate_short}
C {lab_pin.sym} 1220 2530 0 1 {name=l245 lab=cap_bottom_short}
C {lab_pin.sym} 1220 2500 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mstart_short l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 2700 0 0 {name=l247 lab=p1e}
C {lab_pin.sym} 20 2670 0 1 {name=l248 lab=pgate_short}
C {lab_pin.sym} 20 2730 0 1 {name=l249 lab=cap_bottom_short}
C {lab_pin.sym} 20 2700 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=Mrelease_short l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 2700 0 0 {name=l251 lab=p1e}
C {lab_pin.sym} 320 2670 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 320 2730 0 1 {name=l253 lab=pgate_short}
C {lab_pin.sym} 320 2700 0 1 {name=l254 lab=vdd}
