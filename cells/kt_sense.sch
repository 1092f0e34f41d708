v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strong pull-up puts the trip above mid-supply} -120 60 0 0 0.2 0.2 {}
T {LAT complement} 160 60 0 0 0.2 0.2 {}
T {passes SO while LAT is high} 340 160 0 0 0.2 0.2 {}
T {drives the flop and wire, 10 fF} 560 60 0 0 0.2 0.2 {}
T {minimum, holds DOUT while LAT is low} 740 160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -350 0 0 {name=p1 lab=RL}
C {devices/ipin.sym} -300 -320 0 0 {name=p2 lab=LAT}
C {devices/opin.sym} -300 -290 0 0 {name=p3 lab=SO}
C {devices/opin.sym} -300 -260 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -300 -230 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MSENSEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSENSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=RL}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=SO}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=SO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=RL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MLATP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MLATN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=LAT}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l12 lab=LATB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=LATB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=LAT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPASSP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPASSP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPASSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MPASSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=SO}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l20 lab=PASSP}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l21 lab=PASSP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l22 lab=LATB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l24 lab=DOUTB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l25 lab=DOUTB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=LAT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l28 lab=PASSN}
C {devices/lab_pin.sym} 420 70 0 1 {name=l29 lab=PASSN}
C {devices/lab_pin.sym} 380 100 0 0 {name=l30 lab=SO}
C {devices/lab_pin.sym} 420 100 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 130 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MOUTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MOUTN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 lab=DOUTB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l36 lab=DOUT}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l37 lab=DOUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=DOUTB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MHOLDP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MHOLDP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MHOLDN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MHOLDN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=DOUT}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l44 lab=HOLDP}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l45 lab=HOLDP}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l46 lab=LAT}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l48 lab=DOUTB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l49 lab=DOUTB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l50 lab=LATB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l52 lab=HOLDN}
C {devices/lab_pin.sym} 820 70 0 1 {name=l53 lab=HOLDN}
C {devices/lab_pin.sym} 780 100 0 0 {name=l54 lab=DOUT}
C {devices/lab_pin.sym} 820 100 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 130 0 1 {name=l56 lab=VSS}
