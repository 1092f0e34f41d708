v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small, WEN fans out to 16 columns} -140 60 0 0 0.2 0.2 {}
T {WBLB = WEN and not DIN} 240 160 0 0 0.2 0.2 {}
T {wide pull-down holds WBL under 50 mV against 50 uA} 560 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -350 0 0 {name=p1 lab=DIN}
C {devices/ipin.sym} -300 -320 0 0 {name=p2 lab=WEN}
C {devices/opin.sym} -300 -290 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -300 -260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -230 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MENABLEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MENABLEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=WEN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=WENB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=WENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=WEN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MNORP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MNORP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNORN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNORN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=DIN}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l12 lab=NORP}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=NORP}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=WENB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l16 lab=WBLB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l17 lab=WBLB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=DIN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=WENB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MOUTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MOUTN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=WBLB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l28 lab=WBL}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=WBL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=WBLB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l32 lab=VSS}
