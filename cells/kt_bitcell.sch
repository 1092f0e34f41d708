v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read side: NL pulls QB and RL} -520 -250 0 0 0.3 0.3 {}
T {write side: NR returns to the row tail VT} 180 -250 0 0 0.3 0.3 {}
T {weak, so a 1 on Q trips it low} -150 -140 0 0 0.2 0.2 {}
T {read current, no wider (leaks)} -150 20 0 0 0.2 0.2 {}
T {weak, loses to NW writing 0} 230 -140 0 0 0.2 0.2 {}
T {long, so NW holds a written 0 against the lifted VT} 230 20 0 0 0.2 0.2 {}
T {strong write access} 440 -40 0 0 0.2 0.2 {}
T {weaker than NL, read cannot flip} -560 0 0 0 0.2 0.2 {}
N -180 -70 -180 -30 {lab=QB}
N 180 -70 180 -30 {lab=Q}
N -180 -130 -180 -160 {lab=VDDA}
N 180 -130 180 -160 {lab=VDDA}
N -180 30 -180 60 {lab=VSS}
N 180 30 180 60 {lab=VT}
N -220 -100 -260 -100 {lab=Q}
N -220 0 -260 0 {lab=Q}
N -260 -100 -260 0 {lab=Q}
N 220 -100 260 -100 {lab=QB}
N 220 0 260 0 {lab=QB}
N 260 -100 260 0 {lab=QB}
C {devices/iopin.sym} -600 -350 0 0 {name=p1 lab=WBL}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=RL}
C {devices/ipin.sym} -600 -290 0 0 {name=p3 lab=WWL}
C {devices/ipin.sym} -600 -260 0 0 {name=p4 lab=RWL}
C {devices/iopin.sym} -450 -350 0 0 {name=p5 lab=VT}
C {devices/iopin.sym} -450 -320 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -450 -290 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPL l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 1 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=MNR l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNW l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -50 0 0 {name=MNRD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -180 60 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 180 60 0 0 {name=l7 lab=VT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l9 lab=WBL}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l10 lab=WWL}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l11 lab=Q}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l13 lab=RL}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l14 lab=RWL}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l15 lab=QB}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -260 -50 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l18 lab=QB}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l19 lab=QB}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l20 lab=Q}
