v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read wordline: RWLB = nand(PA, PB, ACCR)} -40 -280 0 0 0.3 0.3 {}
T {RWL driver: 16 NRD gates and 9 fF} 1160 -250 0 0 0.2 0.2 {}
T {write wordline: WWLB = nand(PA, PB, ACCW)} -40 20 0 0 0.3 0.3 {}
T {VDD to VWL level shift} 1160 20 0 0 0.3 0.3 {}
T {pass device: WG never pulls WWLB above VDD} 1160 50 0 0 0.2 0.2 {}
T {weak half-latch keeper, WG follows VWL on unselected rows} 1360 80 0 0 0.2 0.2 {}
T {WWL driver: 16 NW gates and 9 fF, well on VWL} 1560 50 0 0 0.2 0.2 {}
T {tail: TAIL = nand(PA, PB, ASSIST), low only in the write of this row} -40 320 0 0 0.3 0.3 {}
T {one stage, so TAIL rises fast when ASSIST ends} -40 350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=ACCR}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=ACCW}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=ASSIST}
C {devices/iopin.sym} -250 -400 0 0 {name=p6 lab=VWL}
C {devices/opin.sym} -250 -370 0 0 {name=p7 lab=RWL}
C {devices/opin.sym} -250 -340 0 0 {name=p8 lab=WWL}
C {devices/opin.sym} -250 -310 0 0 {name=p9 lab=TAIL}
C {devices/iopin.sym} -100 -400 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -100 -370 0 0 {name=p11 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MRPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=RWLB}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MRPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l7 lab=RWLB}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MRPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l10 lab=ACCR}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l11 lab=RWLB}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MRNC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l13 lab=RWLB}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l14 lab=ACCR}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l15 lab=RS1}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MRNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l17 lab=RS1}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l18 lab=PA}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l19 lab=RS2}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MRNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l21 lab=RS2}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=MRDP l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l26 lab=RWLB}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l27 lab=RWL}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MRDN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l29 lab=RWL}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l30 lab=RWLB}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MWPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l34 lab=PA}
C {devices/lab_pin.sym} 20 150 0 1 {name=l35 lab=WWLB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MWPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 120 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 220 150 0 1 {name=l39 lab=WWLB}
C {devices/lab_pin.sym} 220 120 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MWPC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 120 0 0 {name=l42 lab=ACCW}
C {devices/lab_pin.sym} 420 150 0 1 {name=l43 lab=WWLB}
C {devices/lab_pin.sym} 420 120 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MWNC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l45 lab=WWLB}
C {devices/lab_pin.sym} 580 120 0 0 {name=l46 lab=ACCW}
C {devices/lab_pin.sym} 620 150 0 1 {name=l47 lab=WS1}
C {devices/lab_pin.sym} 620 120 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MWNA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l49 lab=WS1}
C {devices/lab_pin.sym} 780 120 0 0 {name=l50 lab=PA}
C {devices/lab_pin.sym} 820 150 0 1 {name=l51 lab=WS2}
C {devices/lab_pin.sym} 820 120 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MWNB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l53 lab=WS2}
C {devices/lab_pin.sym} 980 120 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MWPASS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l57 lab=WWLB}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l59 lab=WG}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MWKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l61 lab=VWL}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l62 lab=WWL}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l63 lab=WG}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l64 lab=VWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=MWDP l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l65 lab=VWL}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l66 lab=WG}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l67 lab=WWL}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l68 lab=VWL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MWDN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l69 lab=WWL}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l70 lab=WWLB}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l72 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MTPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l74 lab=PA}
C {devices/lab_pin.sym} 20 480 0 1 {name=l75 lab=TAIL}
C {devices/lab_pin.sym} 20 450 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MTPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 180 450 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 220 480 0 1 {name=l79 lab=TAIL}
C {devices/lab_pin.sym} 220 450 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MTPC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 380 450 0 0 {name=l82 lab=ASSIST}
C {devices/lab_pin.sym} 420 480 0 1 {name=l83 lab=TAIL}
C {devices/lab_pin.sym} 420 450 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MTNC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l85 lab=TAIL}
C {devices/lab_pin.sym} 580 450 0 0 {name=l86 lab=ASSIST}
C {devices/lab_pin.sym} 620 480 0 1 {name=l87 lab=TS1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MTNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=l89 lab=TS1}
C {devices/lab_pin.sym} 780 450 0 0 {name=l90 lab=PA}
C {devices/lab_pin.sym} 820 480 0 1 {name=l91 lab=TS2}
C {devices/lab_pin.sym} 820 450 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MTNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l93 lab=TS2}
C {devices/lab_pin.sym} 980 450 0 0 {name=l94 lab=PB}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l96 lab=VSS}
