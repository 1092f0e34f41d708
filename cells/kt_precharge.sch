v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RL from 0 to 95% in well under 3 ns at ss_cold} -160 90 0 0 0.2 0.2 {}
T {long and weak, holds leakage and loses to one cell} 160 90 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=RL}
N 220 30 220 60 {lab=RL}
N 20 60 220 60 {lab=RL}
N 20 -30 20 -60 {lab=VDD}
N 220 -30 220 -60 {lab=VDD}
N 20 -60 220 -60 {lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=RL}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=PCHB}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=SO}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRECHARGE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MKEEPER l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PCHB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=SO}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 120 60 0 1 {name=l5 lab=RL}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l6 lab=VDD}
