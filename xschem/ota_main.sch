v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=xp}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=xn}
C {opin.sym} -600 -680 0 0 {name=p5 lab=voutp}
C {opin.sym} -600 -650 0 0 {name=p6 lab=voutn}
C {iopin.sym} -600 -620 0 0 {name=p7 lab=foldp}
C {iopin.sym} -600 -590 0 0 {name=p8 lab=foldn}
C {iopin.sym} -600 -560 0 0 {name=p9 lab=srcp}
C {iopin.sym} -600 -530 0 0 {name=p10 lab=srcn}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=gnp}
C {ipin.sym} -600 -470 0 0 {name=p12 lab=gnn}
C {ipin.sym} -600 -440 0 0 {name=p13 lab=gpp}
C {ipin.sym} -600 -410 0 0 {name=p14 lab=gpn}
C {ipin.sym} -600 -380 0 0 {name=p15 lab=cmfb}
C {ipin.sym} -600 -350 0 0 {name=p16 lab=vbn}
C {ipin.sym} -600 -320 0 0 {name=p17 lab=vbp}
T {tail and input pair} -200 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=M0 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=60p ad=57p ps=32u pd=11.4u}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=vtail}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
T {30 x P1: 300 uA, slews 0.25 V into 1.45 pF in 1.2 ns} 60 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M1 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=22.9u pd=2.28u}
C {lab_pin.sym} 20 -730 0 1 {name=l5 lab=vtail}
C {lab_pin.sym} -20 -700 0 0 {name=l6 lab=xp}
C {lab_pin.sym} 20 -670 0 1 {name=l7 lab=foldn}
C {lab_pin.sym} 20 -700 0 1 {name=l8 lab=vtail}
T {150 uA at 2.5 uA/um, gm/Id 18: 2.7 mS for 230 MHz on 1.45 pF} 60 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M2 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=22.9u pd=2.28u}
C {lab_pin.sym} 420 -730 0 1 {name=l9 lab=vtail}
C {lab_pin.sym} 380 -700 0 0 {name=l10 lab=xn}
C {lab_pin.sym} 420 -670 0 1 {name=l11 lab=foldp}
C {lab_pin.sym} 420 -700 0 1 {name=l12 lab=vtail}
T {matches M1} 460 -710 0 0 0.2 0.2 {}
T {pmos sources and cascodes} 800 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=M9 l=0.5u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=37.2p ad=34.2p ps=27.4u pd=6.84u}
C {lab_pin.sym} 1020 -930 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 -900 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1020 -870 0 1 {name=l15 lab=srcp}
C {lab_pin.sym} 1020 -900 0 1 {name=l16 lab=vdd}
T {18 x P1: 180 uA, Vdsat 0.1 V at ss_hot, srcp held at VDD - 0.16 V} 1060 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=M7 l=0.2u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=31p ad=27.4p ps=29.2u pd=4.56u}
C {lab_pin.sym} 1020 -730 0 1 {name=l17 lab=srcp}
C {lab_pin.sym} 980 -700 0 0 {name=l18 lab=gpp}
C {lab_pin.sym} 1020 -670 0 1 {name=l19 lab=voutp}
C {lab_pin.sym} 1020 -700 0 1 {name=l20 lab=srcp}
T {18 x PC: 1.25 uA/um keeps Vdsat near 0.1 V, short for a high source pole} 1060 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=M10 l=0.5u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=37.2p ad=34.2p ps=27.4u pd=6.84u}
C {lab_pin.sym} 1620 -930 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 -900 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1620 -870 0 1 {name=l23 lab=srcn}
C {lab_pin.sym} 1620 -900 0 1 {name=l24 lab=vdd}
T {matches M9} 1660 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=M8 l=0.2u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=31p ad=27.4p ps=29.2u pd=4.56u}
C {lab_pin.sym} 1620 -730 0 1 {name=l25 lab=srcn}
C {lab_pin.sym} 1580 -700 0 0 {name=l26 lab=gpn}
C {lab_pin.sym} 1620 -670 0 1 {name=l27 lab=voutn}
C {lab_pin.sym} 1620 -700 0 1 {name=l28 lab=srcn}
T {matches M7} 1660 -710 0 0 0.2 0.2 {}
T {nmos cascodes and folding sources} 800 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M5 l=0.5u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.4p ad=13.7p ps=21.6u pd=3.04u}
C {lab_pin.sym} 1020 -430 0 1 {name=l29 lab=voutp}
C {lab_pin.sym} 980 -400 0 0 {name=l30 lab=gnp}
C {lab_pin.sym} 1020 -370 0 1 {name=l31 lab=foldp}
C {lab_pin.sym} 1020 -400 0 1 {name=l32 lab=vss}
T {180 uA, L = 0.5 u lowers its threshold so AN's output stays below 0.9 V at ss_cold} 1060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M3 l=1u w=116u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22.6p ad=22.6p ps=15.3u pd=15.3u}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=foldp}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vss}
T {29 x N1: 290 uA, foldp held at 0.16 V by the wide-swing bias} 1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M3C l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=10.1u pd=1.52u}
C {lab_pin.sym} 1020 -80 0 1 {name=l37 lab=foldp}
C {lab_pin.sym} 980 -50 0 0 {name=l38 lab=cmfb}
C {lab_pin.sym} 1020 -20 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l40 lab=vss}
T {4 x N1: 40 uA steered by the common-mode loop} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M6 l=0.5u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.4p ad=13.7p ps=21.6u pd=3.04u}
C {lab_pin.sym} 1620 -430 0 1 {name=l41 lab=voutn}
C {lab_pin.sym} 1580 -400 0 0 {name=l42 lab=gnn}
C {lab_pin.sym} 1620 -370 0 1 {name=l43 lab=foldn}
C {lab_pin.sym} 1620 -400 0 1 {name=l44 lab=vss}
T {matches M5} 1660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M4 l=1u w=116u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22.6p ad=22.6p ps=15.3u pd=15.3u}
C {lab_pin.sym} 1620 -230 0 1 {name=l45 lab=foldn}
C {lab_pin.sym} 1580 -200 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1620 -170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=vss}
T {matches M3} 1660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M4C l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=10.1u pd=1.52u}
C {lab_pin.sym} 1620 -80 0 1 {name=l49 lab=foldn}
C {lab_pin.sym} 1580 -50 0 0 {name=l50 lab=cmfb}
C {lab_pin.sym} 1620 -20 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l52 lab=vss}
T {matches M3C} 1660 -60 0 0 0.2 0.2 {}
