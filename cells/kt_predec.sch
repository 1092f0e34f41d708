v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} -40 -230 0 0 0.3 0.3 {}
T {NAND2 of each line, series pair 0.8 um} 360 -230 0 0 0.3 0.3 {}
T {output inverters drive 12 NAND3 gates of four rows and 6 fF} 1160 -230 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -350 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -250 -350 0 0 {name=p3 lab=P0}
C {devices/opin.sym} -250 -320 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -250 -290 0 0 {name=p5 lab=P2}
C {devices/opin.sym} -250 -260 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} -100 -350 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -100 -320 0 0 {name=p8 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MIA0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=A0B}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MIA0N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l5 lab=A0B}
C {devices/lab_pin.sym} -20 50 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIA1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=A1B}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MIA1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l13 lab=A1B}
C {devices/lab_pin.sym} -20 350 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 20 380 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MN0PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=A0B}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=N0}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MN0PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=A1B}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l23 lab=N0}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN0NA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l25 lab=N0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l26 lab=A0B}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l27 lab=S0}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN0NB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l29 lab=S0}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l30 lab=A1B}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MO0P l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l34 lab=N0}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l35 lab=P0}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MO0N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l37 lab=P0}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l38 lab=N0}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l40 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MN1PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 50 0 0 {name=l42 lab=A0}
C {devices/lab_pin.sym} 420 80 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 420 50 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 50 0 0 {name=MN1PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 580 50 0 0 {name=l46 lab=A1B}
C {devices/lab_pin.sym} 620 80 0 1 {name=l47 lab=N1}
C {devices/lab_pin.sym} 620 50 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MN1NA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 1 {name=l49 lab=N1}
C {devices/lab_pin.sym} 780 50 0 0 {name=l50 lab=A0}
C {devices/lab_pin.sym} 820 80 0 1 {name=l51 lab=S1}
C {devices/lab_pin.sym} 820 50 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MN1NB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l53 lab=S1}
C {devices/lab_pin.sym} 980 50 0 0 {name=l54 lab=A1B}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=MO1P l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l58 lab=N1}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l59 lab=P1}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 50 0 0 {name=MO1N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l61 lab=P1}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l62 lab=N1}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l64 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MN2PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l66 lab=A0B}
C {devices/lab_pin.sym} 420 230 0 1 {name=l67 lab=N2}
C {devices/lab_pin.sym} 420 200 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MN2PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l70 lab=A1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l71 lab=N2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN2NA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l73 lab=N2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l74 lab=A0B}
C {devices/lab_pin.sym} 820 230 0 1 {name=l75 lab=S2}
C {devices/lab_pin.sym} 820 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN2NB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l77 lab=S2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l78 lab=A1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MO2P l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l82 lab=N2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l83 lab=P2}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MO2N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l85 lab=P2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l86 lab=N2}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l88 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=MN3PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 380 350 0 0 {name=l90 lab=A0}
C {devices/lab_pin.sym} 420 380 0 1 {name=l91 lab=N3}
C {devices/lab_pin.sym} 420 350 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MN3PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 580 350 0 0 {name=l94 lab=A1}
C {devices/lab_pin.sym} 620 380 0 1 {name=l95 lab=N3}
C {devices/lab_pin.sym} 620 350 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MN3NA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 1 {name=l97 lab=N3}
C {devices/lab_pin.sym} 780 350 0 0 {name=l98 lab=A0}
C {devices/lab_pin.sym} 820 380 0 1 {name=l99 lab=S3}
C {devices/lab_pin.sym} 820 350 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MN3NB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l101 lab=S3}
C {devices/lab_pin.sym} 980 350 0 0 {name=l102 lab=A1}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=MO3P l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l106 lab=N3}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l107 lab=P3}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=MO3N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l109 lab=P3}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l110 lab=N3}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l112 lab=VSS}
