v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ASSIST delayed by two and four inverters} -40 -280 0 0 0.3 0.3 {}
T {kick = ASSIST and ASD4: rises after the switch is off, falls first} -40 20 0 0 0.3 0.3 {}
T {weak pull-down: KICK falls slowly, so the switch catches VWL near VDD} 600 50 0 0 0.2 0.2 {}
T {about 40 fF: against the drawn VWL wiring and its n-well, lifts the selected WWL by about 0.16 VDD at ss_cold, below 1.6 V with the MIM at wcs and 1.32 V} 840 -20 0 0 0.2 0.2 {}
T {switch off = ASSIST or ASD2: opens first, closes two stages after the kick falls} -40 320 0 0 0.3 0.3 {}
T {gate driver on VWL, so SG follows the boost} 600 350 0 0 0.2 0.2 {}
T {VDD to VWL switch: carries the WWL charge, well on VWL} 1000 350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ASSIST}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VWL}
C {devices/iopin.sym} -250 -400 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -250 -370 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MD1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 lab=ASSIST}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=ASD1}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MD1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=ASD1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=ASSIST}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MD2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l10 lab=ASD1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l11 lab=ASD2}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l13 lab=ASD2}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l14 lab=ASD1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l18 lab=ASD2}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l19 lab=ASD3}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MD3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l21 lab=ASD3}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l22 lab=ASD2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MD4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l26 lab=ASD3}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l27 lab=ASD4}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MD4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l29 lab=ASD4}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l30 lab=ASD3}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MKPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l34 lab=ASSIST}
C {devices/lab_pin.sym} 20 150 0 1 {name=l35 lab=KICKB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MKPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 120 0 0 {name=l38 lab=ASD4}
C {devices/lab_pin.sym} 220 150 0 1 {name=l39 lab=KICKB}
C {devices/lab_pin.sym} 220 120 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MKNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l41 lab=KICKB}
C {devices/lab_pin.sym} 180 240 0 0 {name=l42 lab=ASSIST}
C {devices/lab_pin.sym} 220 270 0 1 {name=l43 lab=KS}
C {devices/lab_pin.sym} 220 240 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MKNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l45 lab=KS}
C {devices/lab_pin.sym} 380 240 0 0 {name=l46 lab=ASD4}
C {devices/lab_pin.sym} 420 270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 240 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MKDP l=0.13u w=4.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 120 0 0 {name=l50 lab=KICKB}
C {devices/lab_pin.sym} 620 150 0 1 {name=l51 lab=KICK}
C {devices/lab_pin.sym} 620 120 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MKDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l53 lab=KICK}
C {devices/lab_pin.sym} 580 240 0 0 {name=l54 lab=KICKB}
C {devices/lab_pin.sym} 620 270 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 120 0 0 {name=CBOOST model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 90 0 1 {name=l57 lab=VWL}
C {devices/lab_pin.sym} 840 150 0 1 {name=l58 lab=KICK}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MSPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l60 lab=ASSIST}
C {devices/lab_pin.sym} 20 480 0 1 {name=l61 lab=SN1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MSPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l63 lab=SN1}
C {devices/lab_pin.sym} 180 450 0 0 {name=l64 lab=ASD2}
C {devices/lab_pin.sym} 220 480 0 1 {name=l65 lab=SWON}
C {devices/lab_pin.sym} 220 450 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=MSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 1 {name=l67 lab=SWON}
C {devices/lab_pin.sym} -20 570 0 0 {name=l68 lab=ASSIST}
C {devices/lab_pin.sym} 20 600 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 570 0 0 {name=MSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 540 0 1 {name=l71 lab=SWON}
C {devices/lab_pin.sym} 180 570 0 0 {name=l72 lab=ASD2}
C {devices/lab_pin.sym} 220 600 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 220 570 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MSGP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l75 lab=VWL}
C {devices/lab_pin.sym} 580 450 0 0 {name=l76 lab=SWON}
C {devices/lab_pin.sym} 620 480 0 1 {name=l77 lab=SG}
C {devices/lab_pin.sym} 620 450 0 1 {name=l78 lab=VWL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 570 0 0 {name=MSGN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 540 0 1 {name=l79 lab=SG}
C {devices/lab_pin.sym} 580 570 0 0 {name=l80 lab=SWON}
C {devices/lab_pin.sym} 620 600 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 620 570 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MSW l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 980 450 0 0 {name=l84 lab=SG}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l85 lab=VWL}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l86 lab=VWL}
