v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer and delay line} -40 -720 0 0 0.3 0.3 {}
T {long stages (L = 0.6 and 1.0 um) spread less over the corners than short ones} 360 -690 0 0 0.2 0.2 {}
T {CLKL: ACCW closes about 0.45 ns after the falling edge, behind ASSIST} 560 -420 0 0 0.2 0.2 {}
T {CLKD: access opens about 2.5 ns after the rising edge at tt, at least 0.3 ns after inputs at 1.2 ns have crossed the predecoder} 1560 -420 0 0 0.2 0.2 {}
T {cycle type: CER = CE and not WE, CEW = CE and WE} -40 -370 0 0 0.3 0.3 {}
T {ACCR = CLKI.CLKD.CER, ACCW = CLKL.CLKD.CEW; outputs drive 16 NAND3 gates and 6 fF} -40 -20 0 0 0.3 0.3 {}
T {replica detectors, skewed: WLOFF rises below about 0.4 VDD, WLHI above about 0.55 VDD (tt)} -40 330 0 0 0.3 0.3 {}
T {ASSIST = CLKI.CEW.WLHI: after WWL is up, ends at the falling edge} 760 330 0 0 0.3 0.3 {}
T {LAT = CER.WLON; WEN = CEW.(CLKI + WLON); each drives 16 column blocks and 10 fF} -40 680 0 0 0.3 0.3 {}
T {PCHB = CE.CLKI + WLON late: four more stages than LAT, so the latch closes before precharge} -40 1030 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -770 0 0 {name=p2 lab=CE}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=WLREP}
C {devices/opin.sym} -250 -800 0 0 {name=p5 lab=ACCR}
C {devices/opin.sym} -250 -770 0 0 {name=p6 lab=ACCW}
C {devices/opin.sym} -250 -740 0 0 {name=p7 lab=ASSIST}
C {devices/opin.sym} -250 -710 0 0 {name=p8 lab=PCHB}
C {devices/opin.sym} -250 -680 0 0 {name=p9 lab=LAT}
C {devices/opin.sym} -250 -650 0 0 {name=p10 lab=WEN}
C {devices/iopin.sym} -100 -800 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -100 -770 0 0 {name=p12 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MCBP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=lCBPs lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lCBPg lab=CLK}
C {devices/lab_pin.sym} 20 -570 0 1 {name=lCBPd lab=CLKB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=lCBPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MCBN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=lCBNd lab=CLKB}
C {devices/lab_pin.sym} -20 -480 0 0 {name=lCBNg lab=CLK}
C {devices/lab_pin.sym} 20 -450 0 1 {name=lCBNs lab=VSS}
C {devices/lab_pin.sym} 20 -480 0 1 {name=lCBNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MCIP l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=lCIPs lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=lCIPg lab=CLKB}
C {devices/lab_pin.sym} 220 -570 0 1 {name=lCIPd lab=CLKI}
C {devices/lab_pin.sym} 220 -600 0 1 {name=lCIPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MCIN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -510 0 1 {name=lCINd lab=CLKI}
C {devices/lab_pin.sym} 180 -480 0 0 {name=lCINg lab=CLKB}
C {devices/lab_pin.sym} 220 -450 0 1 {name=lCINs lab=VSS}
C {devices/lab_pin.sym} 220 -480 0 1 {name=lCINb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MDL1P l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=lDL1Ps lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=lDL1Pg lab=CLKI}
C {devices/lab_pin.sym} 420 -570 0 1 {name=lDL1Pd lab=DL1}
C {devices/lab_pin.sym} 420 -600 0 1 {name=lDL1Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MDL1N l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -510 0 1 {name=lDL1Nd lab=DL1}
C {devices/lab_pin.sym} 380 -480 0 0 {name=lDL1Ng lab=CLKI}
C {devices/lab_pin.sym} 420 -450 0 1 {name=lDL1Ns lab=VSS}
C {devices/lab_pin.sym} 420 -480 0 1 {name=lDL1Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MDL2P l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=lDL2Ps lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 0 {name=lDL2Pg lab=DL1}
C {devices/lab_pin.sym} 620 -570 0 1 {name=lDL2Pd lab=CLKL}
C {devices/lab_pin.sym} 620 -600 0 1 {name=lDL2Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MDL2N l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 1 {name=lDL2Nd lab=CLKL}
C {devices/lab_pin.sym} 580 -480 0 0 {name=lDL2Ng lab=DL1}
C {devices/lab_pin.sym} 620 -450 0 1 {name=lDL2Ns lab=VSS}
C {devices/lab_pin.sym} 620 -480 0 1 {name=lDL2Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MDL3P l=1.0u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=lDL3Ps lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=lDL3Pg lab=CLKL}
C {devices/lab_pin.sym} 820 -570 0 1 {name=lDL3Pd lab=DL3}
C {devices/lab_pin.sym} 820 -600 0 1 {name=lDL3Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MDL3N l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -510 0 1 {name=lDL3Nd lab=DL3}
C {devices/lab_pin.sym} 780 -480 0 0 {name=lDL3Ng lab=CLKL}
C {devices/lab_pin.sym} 820 -450 0 1 {name=lDL3Ns lab=VSS}
C {devices/lab_pin.sym} 820 -480 0 1 {name=lDL3Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MDL4P l=1.0u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=lDL4Ps lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=lDL4Pg lab=DL3}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=lDL4Pd lab=DL4}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=lDL4Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=MDL4N l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=lDL4Nd lab=DL4}
C {devices/lab_pin.sym} 980 -480 0 0 {name=lDL4Ng lab=DL3}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=lDL4Ns lab=VSS}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=lDL4Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MDL5P l=1.0u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=lDL5Ps lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=lDL5Pg lab=DL4}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=lDL5Pd lab=DL5}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=lDL5Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -480 0 0 {name=MDL5N l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=lDL5Nd lab=DL5}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=lDL5Ng lab=DL4}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=lDL5Ns lab=VSS}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=lDL5Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MDL6P l=1.0u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=lDL6Ps lab=VDD}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=lDL6Pg lab=DL5}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=lDL6Pd lab=DL6}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=lDL6Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MDL6N l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=lDL6Nd lab=DL6}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=lDL6Ng lab=DL5}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=lDL6Ns lab=VSS}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=lDL6Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MDL7P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=lDL7Ps lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=lDL7Pg lab=DL6}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=lDL7Pd lab=DL7}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=lDL7Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MDL7N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=lDL7Nd lab=DL7}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=lDL7Ng lab=DL6}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=lDL7Ns lab=VSS}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=lDL7Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MDL8P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=lDL8Ps lab=VDD}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=lDL8Pg lab=DL7}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=lDL8Pd lab=CLKD}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=lDL8Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -480 0 0 {name=MDL8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=lDL8Nd lab=CLKD}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=lDL8Ng lab=DL7}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=lDL8Ns lab=VSS}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=lDL8Nb lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MWIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=lWIPs lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=lWIPg lab=WE}
C {devices/lab_pin.sym} 20 -220 0 1 {name=lWIPd lab=WEB}
C {devices/lab_pin.sym} 20 -250 0 1 {name=lWIPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MWIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=lWINd lab=WEB}
C {devices/lab_pin.sym} -20 -130 0 0 {name=lWINg lab=WE}
C {devices/lab_pin.sym} 20 -100 0 1 {name=lWINs lab=VSS}
C {devices/lab_pin.sym} 20 -130 0 1 {name=lWINb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MRPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=lRPAs lab=VDD}
C {devices/lab_pin.sym} 180 -250 0 0 {name=lRPAg lab=CE}
C {devices/lab_pin.sym} 220 -220 0 1 {name=lRPAd lab=CERB}
C {devices/lab_pin.sym} 220 -250 0 1 {name=lRPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MRPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=lRPBs lab=VDD}
C {devices/lab_pin.sym} 380 -250 0 0 {name=lRPBg lab=WEB}
C {devices/lab_pin.sym} 420 -220 0 1 {name=lRPBd lab=CERB}
C {devices/lab_pin.sym} 420 -250 0 1 {name=lRPBb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -130 0 0 {name=MRNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 1 {name=lRNAd lab=CERB}
C {devices/lab_pin.sym} 180 -130 0 0 {name=lRNAg lab=CE}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lRNAs lab=RS}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lRNAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -130 0 0 {name=MRNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -160 0 1 {name=lRNBd lab=RS}
C {devices/lab_pin.sym} 380 -130 0 0 {name=lRNBg lab=WEB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=lRNBs lab=VSS}
C {devices/lab_pin.sym} 420 -130 0 1 {name=lRNBb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MRIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=lRIPs lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=lRIPg lab=CERB}
C {devices/lab_pin.sym} 620 -220 0 1 {name=lRIPd lab=CER}
C {devices/lab_pin.sym} 620 -250 0 1 {name=lRIPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -130 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -160 0 1 {name=lRINd lab=CER}
C {devices/lab_pin.sym} 580 -130 0 0 {name=lRINg lab=CERB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=lRINs lab=VSS}
C {devices/lab_pin.sym} 620 -130 0 1 {name=lRINb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MWPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=lWPAs lab=VDD}
C {devices/lab_pin.sym} 780 -250 0 0 {name=lWPAg lab=CE}
C {devices/lab_pin.sym} 820 -220 0 1 {name=lWPAd lab=CEWB}
C {devices/lab_pin.sym} 820 -250 0 1 {name=lWPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MWPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=lWPBs lab=VDD}
C {devices/lab_pin.sym} 980 -250 0 0 {name=lWPBg lab=WE}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=lWPBd lab=CEWB}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=lWPBb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -130 0 0 {name=MWNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -160 0 1 {name=lWNAd lab=CEWB}
C {devices/lab_pin.sym} 780 -130 0 0 {name=lWNAg lab=CE}
C {devices/lab_pin.sym} 820 -100 0 1 {name=lWNAs lab=WS}
C {devices/lab_pin.sym} 820 -130 0 1 {name=lWNAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -130 0 0 {name=MWNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=lWNBd lab=WS}
C {devices/lab_pin.sym} 980 -130 0 0 {name=lWNBg lab=WE}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=lWNBs lab=VSS}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=lWNBb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MEWP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=lEWPs lab=VDD}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=lEWPg lab=CEWB}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=lEWPd lab=CEW}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=lEWPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -130 0 0 {name=MEWN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=lEWNd lab=CEW}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=lEWNg lab=CEWB}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=lEWNs lab=VSS}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lEWNb lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MAPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=lAPAs lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=lAPAg lab=CLKI}
C {devices/lab_pin.sym} 20 130 0 1 {name=lAPAd lab=ACCRB}
C {devices/lab_pin.sym} 20 100 0 1 {name=lAPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MAPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=lAPBs lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=lAPBg lab=CLKD}
C {devices/lab_pin.sym} 220 130 0 1 {name=lAPBd lab=ACCRB}
C {devices/lab_pin.sym} 220 100 0 1 {name=lAPBb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MAPC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=lAPCs lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=lAPCg lab=CER}
C {devices/lab_pin.sym} 420 130 0 1 {name=lAPCd lab=ACCRB}
C {devices/lab_pin.sym} 420 100 0 1 {name=lAPCb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MANA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=lANAd lab=ACCRB}
C {devices/lab_pin.sym} -20 220 0 0 {name=lANAg lab=CLKD}
C {devices/lab_pin.sym} 20 250 0 1 {name=lANAs lab=AR1}
C {devices/lab_pin.sym} 20 220 0 1 {name=lANAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MANB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=lANBd lab=AR1}
C {devices/lab_pin.sym} 180 220 0 0 {name=lANBg lab=CLKI}
C {devices/lab_pin.sym} 220 250 0 1 {name=lANBs lab=AR2}
C {devices/lab_pin.sym} 220 220 0 1 {name=lANBb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MANC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=lANCd lab=AR2}
C {devices/lab_pin.sym} 380 220 0 0 {name=lANCg lab=CER}
C {devices/lab_pin.sym} 420 250 0 1 {name=lANCs lab=VSS}
C {devices/lab_pin.sym} 420 220 0 1 {name=lANCb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MAOP l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=lAOPs lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=lAOPg lab=ACCRB}
C {devices/lab_pin.sym} 620 130 0 1 {name=lAOPd lab=ACCR}
C {devices/lab_pin.sym} 620 100 0 1 {name=lAOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MAON l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=lAONd lab=ACCR}
C {devices/lab_pin.sym} 580 220 0 0 {name=lAONg lab=ACCRB}
C {devices/lab_pin.sym} 620 250 0 1 {name=lAONs lab=VSS}
C {devices/lab_pin.sym} 620 220 0 1 {name=lAONb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MBPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=lBPAs lab=VDD}
C {devices/lab_pin.sym} 780 100 0 0 {name=lBPAg lab=CLKL}
C {devices/lab_pin.sym} 820 130 0 1 {name=lBPAd lab=ACCWB}
C {devices/lab_pin.sym} 820 100 0 1 {name=lBPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MBPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=lBPBs lab=VDD}
C {devices/lab_pin.sym} 980 100 0 0 {name=lBPBg lab=CLKD}
C {devices/lab_pin.sym} 1020 130 0 1 {name=lBPBd lab=ACCWB}
C {devices/lab_pin.sym} 1020 100 0 1 {name=lBPBb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MBPC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=lBPCs lab=VDD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=lBPCg lab=CEW}
C {devices/lab_pin.sym} 1220 130 0 1 {name=lBPCd lab=ACCWB}
C {devices/lab_pin.sym} 1220 100 0 1 {name=lBPCb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MBNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=lBNAd lab=ACCWB}
C {devices/lab_pin.sym} 780 220 0 0 {name=lBNAg lab=CLKD}
C {devices/lab_pin.sym} 820 250 0 1 {name=lBNAs lab=AW1}
C {devices/lab_pin.sym} 820 220 0 1 {name=lBNAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MBNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=lBNBd lab=AW1}
C {devices/lab_pin.sym} 980 220 0 0 {name=lBNBg lab=CLKL}
C {devices/lab_pin.sym} 1020 250 0 1 {name=lBNBs lab=AW2}
C {devices/lab_pin.sym} 1020 220 0 1 {name=lBNBb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MBNC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=lBNCd lab=AW2}
C {devices/lab_pin.sym} 1180 220 0 0 {name=lBNCg lab=CEW}
C {devices/lab_pin.sym} 1220 250 0 1 {name=lBNCs lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 1 {name=lBNCb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MBOP l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=lBOPs lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=lBOPg lab=ACCWB}
C {devices/lab_pin.sym} 1420 130 0 1 {name=lBOPd lab=ACCW}
C {devices/lab_pin.sym} 1420 100 0 1 {name=lBOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MBON l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=lBONd lab=ACCW}
C {devices/lab_pin.sym} 1380 220 0 0 {name=lBONg lab=ACCWB}
C {devices/lab_pin.sym} 1420 250 0 1 {name=lBONs lab=VSS}
C {devices/lab_pin.sym} 1420 220 0 1 {name=lBONb lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MFLP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=lFLPs lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=lFLPg lab=WLREP}
C {devices/lab_pin.sym} 20 480 0 1 {name=lFLPd lab=WLOFF}
C {devices/lab_pin.sym} 20 450 0 1 {name=lFLPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=MFLN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 1 {name=lFLNd lab=WLOFF}
C {devices/lab_pin.sym} -20 570 0 0 {name=lFLNg lab=WLREP}
C {devices/lab_pin.sym} 20 600 0 1 {name=lFLNs lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=lFLNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MFOP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=lFOPs lab=VDD}
C {devices/lab_pin.sym} 180 450 0 0 {name=lFOPg lab=WLOFF}
C {devices/lab_pin.sym} 220 480 0 1 {name=lFOPd lab=WLON}
C {devices/lab_pin.sym} 220 450 0 1 {name=lFOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 570 0 0 {name=MFON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 540 0 1 {name=lFONd lab=WLON}
C {devices/lab_pin.sym} 180 570 0 0 {name=lFONg lab=WLOFF}
C {devices/lab_pin.sym} 220 600 0 1 {name=lFONs lab=VSS}
C {devices/lab_pin.sym} 220 570 0 1 {name=lFONb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MHLP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=lHLPs lab=VDD}
C {devices/lab_pin.sym} 380 450 0 0 {name=lHLPg lab=WLREP}
C {devices/lab_pin.sym} 420 480 0 1 {name=lHLPd lab=WLHIB}
C {devices/lab_pin.sym} 420 450 0 1 {name=lHLPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 570 0 0 {name=MHLN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 540 0 1 {name=lHLNd lab=WLHIB}
C {devices/lab_pin.sym} 380 570 0 0 {name=lHLNg lab=WLREP}
C {devices/lab_pin.sym} 420 600 0 1 {name=lHLNs lab=VSS}
C {devices/lab_pin.sym} 420 570 0 1 {name=lHLNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MHOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=lHOPs lab=VDD}
C {devices/lab_pin.sym} 580 450 0 0 {name=lHOPg lab=WLHIB}
C {devices/lab_pin.sym} 620 480 0 1 {name=lHOPd lab=WLHI}
C {devices/lab_pin.sym} 620 450 0 1 {name=lHOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 570 0 0 {name=MHON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 540 0 1 {name=lHONd lab=WLHI}
C {devices/lab_pin.sym} 580 570 0 0 {name=lHONg lab=WLHIB}
C {devices/lab_pin.sym} 620 600 0 1 {name=lHONs lab=VSS}
C {devices/lab_pin.sym} 620 570 0 1 {name=lHONb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MSPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=lSPAs lab=VDD}
C {devices/lab_pin.sym} 780 450 0 0 {name=lSPAg lab=CLKI}
C {devices/lab_pin.sym} 820 480 0 1 {name=lSPAd lab=ASSISTB}
C {devices/lab_pin.sym} 820 450 0 1 {name=lSPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MSPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=lSPBs lab=VDD}
C {devices/lab_pin.sym} 980 450 0 0 {name=lSPBg lab=CEW}
C {devices/lab_pin.sym} 1020 480 0 1 {name=lSPBd lab=ASSISTB}
C {devices/lab_pin.sym} 1020 450 0 1 {name=lSPBb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MSPC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=lSPCs lab=VDD}
C {devices/lab_pin.sym} 1180 450 0 0 {name=lSPCg lab=WLHI}
C {devices/lab_pin.sym} 1220 480 0 1 {name=lSPCd lab=ASSISTB}
C {devices/lab_pin.sym} 1220 450 0 1 {name=lSPCb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 570 0 0 {name=MSNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 540 0 1 {name=lSNAd lab=ASSISTB}
C {devices/lab_pin.sym} 780 570 0 0 {name=lSNAg lab=CLKI}
C {devices/lab_pin.sym} 820 600 0 1 {name=lSNAs lab=AS1}
C {devices/lab_pin.sym} 820 570 0 1 {name=lSNAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 570 0 0 {name=MSNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 540 0 1 {name=lSNBd lab=AS1}
C {devices/lab_pin.sym} 980 570 0 0 {name=lSNBg lab=WLHI}
C {devices/lab_pin.sym} 1020 600 0 1 {name=lSNBs lab=AS2}
C {devices/lab_pin.sym} 1020 570 0 1 {name=lSNBb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 570 0 0 {name=MSNC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 540 0 1 {name=lSNCd lab=AS2}
C {devices/lab_pin.sym} 1180 570 0 0 {name=lSNCg lab=CEW}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lSNCs lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lSNCb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MSOP l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=lSOPs lab=VDD}
C {devices/lab_pin.sym} 1380 450 0 0 {name=lSOPg lab=ASSISTB}
C {devices/lab_pin.sym} 1420 480 0 1 {name=lSOPd lab=ASSIST}
C {devices/lab_pin.sym} 1420 450 0 1 {name=lSOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 570 0 0 {name=MSON l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 540 0 1 {name=lSONd lab=ASSIST}
C {devices/lab_pin.sym} 1380 570 0 0 {name=lSONg lab=ASSISTB}
C {devices/lab_pin.sym} 1420 600 0 1 {name=lSONs lab=VSS}
C {devices/lab_pin.sym} 1420 570 0 1 {name=lSONb lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MLTPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=lLTPAs lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=lLTPAg lab=CER}
C {devices/lab_pin.sym} 20 830 0 1 {name=lLTPAd lab=LATB}
C {devices/lab_pin.sym} 20 800 0 1 {name=lLTPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MLTPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=lLTPBs lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=lLTPBg lab=WLON}
C {devices/lab_pin.sym} 220 830 0 1 {name=lLTPBd lab=LATB}
C {devices/lab_pin.sym} 220 800 0 1 {name=lLTPBb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MLTNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=lLTNAd lab=LATB}
C {devices/lab_pin.sym} -20 920 0 0 {name=lLTNAg lab=WLON}
C {devices/lab_pin.sym} 20 950 0 1 {name=lLTNAs lab=LS}
C {devices/lab_pin.sym} 20 920 0 1 {name=lLTNAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=MLTNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 1 {name=lLTNBd lab=LS}
C {devices/lab_pin.sym} 180 920 0 0 {name=lLTNBg lab=CER}
C {devices/lab_pin.sym} 220 950 0 1 {name=lLTNBs lab=VSS}
C {devices/lab_pin.sym} 220 920 0 1 {name=lLTNBb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MLTOP l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=lLTOPs lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=lLTOPg lab=LATB}
C {devices/lab_pin.sym} 420 830 0 1 {name=lLTOPd lab=LAT}
C {devices/lab_pin.sym} 420 800 0 1 {name=lLTOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MLTON l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 890 0 1 {name=lLTONd lab=LAT}
C {devices/lab_pin.sym} 380 920 0 0 {name=lLTONg lab=LATB}
C {devices/lab_pin.sym} 420 950 0 1 {name=lLTONs lab=VSS}
C {devices/lab_pin.sym} 420 920 0 1 {name=lLTONb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MEPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=lEPAs lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=lEPAg lab=CEW}
C {devices/lab_pin.sym} 820 830 0 1 {name=lEPAd lab=WENB}
C {devices/lab_pin.sym} 820 800 0 1 {name=lEPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MEPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=lEPCs lab=VDD}
C {devices/lab_pin.sym} 980 800 0 0 {name=lEPCg lab=WLON}
C {devices/lab_pin.sym} 1020 830 0 1 {name=lEPCd lab=EP}
C {devices/lab_pin.sym} 1020 800 0 1 {name=lEPCb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MEPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=lEPBs lab=EP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lEPBg lab=CLKI}
C {devices/lab_pin.sym} 1220 830 0 1 {name=lEPBd lab=WENB}
C {devices/lab_pin.sym} 1220 800 0 1 {name=lEPBb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=MENA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 890 0 1 {name=lENAd lab=WENB}
C {devices/lab_pin.sym} 780 920 0 0 {name=lENAg lab=CEW}
C {devices/lab_pin.sym} 820 950 0 1 {name=lENAs lab=EN1}
C {devices/lab_pin.sym} 820 920 0 1 {name=lENAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 920 0 0 {name=MENB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 890 0 1 {name=lENBd lab=EN1}
C {devices/lab_pin.sym} 980 920 0 0 {name=lENBg lab=CLKI}
C {devices/lab_pin.sym} 1020 950 0 1 {name=lENBs lab=VSS}
C {devices/lab_pin.sym} 1020 920 0 1 {name=lENBb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MENC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 890 0 1 {name=lENCd lab=EN1}
C {devices/lab_pin.sym} 1180 920 0 0 {name=lENCg lab=WLON}
C {devices/lab_pin.sym} 1220 950 0 1 {name=lENCs lab=VSS}
C {devices/lab_pin.sym} 1220 920 0 1 {name=lENCb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MEOP l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=lEOPs lab=VDD}
C {devices/lab_pin.sym} 1380 800 0 0 {name=lEOPg lab=WENB}
C {devices/lab_pin.sym} 1420 830 0 1 {name=lEOPd lab=WEN}
C {devices/lab_pin.sym} 1420 800 0 1 {name=lEOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 920 0 0 {name=MEON l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 890 0 1 {name=lEONd lab=WEN}
C {devices/lab_pin.sym} 1380 920 0 0 {name=lEONg lab=WENB}
C {devices/lab_pin.sym} 1420 950 0 1 {name=lEONs lab=VSS}
C {devices/lab_pin.sym} 1420 920 0 1 {name=lEONb lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MPD1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=lPD1Ps lab=VDD}
C {devices/lab_pin.sym} -20 1150 0 0 {name=lPD1Pg lab=WLON}
C {devices/lab_pin.sym} 20 1180 0 1 {name=lPD1Pd lab=WLD1}
C {devices/lab_pin.sym} 20 1150 0 1 {name=lPD1Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1270 0 0 {name=MPD1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1240 0 1 {name=lPD1Nd lab=WLD1}
C {devices/lab_pin.sym} -20 1270 0 0 {name=lPD1Ng lab=WLON}
C {devices/lab_pin.sym} 20 1300 0 1 {name=lPD1Ns lab=VSS}
C {devices/lab_pin.sym} 20 1270 0 1 {name=lPD1Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=MPD2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1120 0 1 {name=lPD2Ps lab=VDD}
C {devices/lab_pin.sym} 180 1150 0 0 {name=lPD2Pg lab=WLD1}
C {devices/lab_pin.sym} 220 1180 0 1 {name=lPD2Pd lab=WLD2}
C {devices/lab_pin.sym} 220 1150 0 1 {name=lPD2Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1270 0 0 {name=MPD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1240 0 1 {name=lPD2Nd lab=WLD2}
C {devices/lab_pin.sym} 180 1270 0 0 {name=lPD2Ng lab=WLD1}
C {devices/lab_pin.sym} 220 1300 0 1 {name=lPD2Ns lab=VSS}
C {devices/lab_pin.sym} 220 1270 0 1 {name=lPD2Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1150 0 0 {name=MPD3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 1 {name=lPD3Ps lab=VDD}
C {devices/lab_pin.sym} 380 1150 0 0 {name=lPD3Pg lab=WLD2}
C {devices/lab_pin.sym} 420 1180 0 1 {name=lPD3Pd lab=WLD3}
C {devices/lab_pin.sym} 420 1150 0 1 {name=lPD3Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1270 0 0 {name=MPD3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1240 0 1 {name=lPD3Nd lab=WLD3}
C {devices/lab_pin.sym} 380 1270 0 0 {name=lPD3Ng lab=WLD2}
C {devices/lab_pin.sym} 420 1300 0 1 {name=lPD3Ns lab=VSS}
C {devices/lab_pin.sym} 420 1270 0 1 {name=lPD3Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1150 0 0 {name=MPD4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1120 0 1 {name=lPD4Ps lab=VDD}
C {devices/lab_pin.sym} 580 1150 0 0 {name=lPD4Pg lab=WLD3}
C {devices/lab_pin.sym} 620 1180 0 1 {name=lPD4Pd lab=WLD4}
C {devices/lab_pin.sym} 620 1150 0 1 {name=lPD4Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1270 0 0 {name=MPD4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1240 0 1 {name=lPD4Nd lab=WLD4}
C {devices/lab_pin.sym} 580 1270 0 0 {name=lPD4Ng lab=WLD3}
C {devices/lab_pin.sym} 620 1300 0 1 {name=lPD4Ns lab=VSS}
C {devices/lab_pin.sym} 620 1270 0 1 {name=lPD4Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=MPPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1120 0 1 {name=lPPAs lab=VDD}
C {devices/lab_pin.sym} 780 1150 0 0 {name=lPPAg lab=CE}
C {devices/lab_pin.sym} 820 1180 0 1 {name=lPPAd lab=PP}
C {devices/lab_pin.sym} 820 1150 0 1 {name=lPPAb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 0 0 {name=MPPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=lPPBs lab=VDD}
C {devices/lab_pin.sym} 980 1150 0 0 {name=lPPBg lab=CLKI}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=lPPBd lab=PP}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=lPPBb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MPPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=lPPCs lab=PP}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=lPPCg lab=WLD4}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=lPPCd lab=PCHBB}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=lPPCb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1270 0 0 {name=MPNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1240 0 1 {name=lPNAd lab=PCHBB}
C {devices/lab_pin.sym} 780 1270 0 0 {name=lPNAg lab=CE}
C {devices/lab_pin.sym} 820 1300 0 1 {name=lPNAs lab=PN}
C {devices/lab_pin.sym} 820 1270 0 1 {name=lPNAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1270 0 0 {name=MPNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1240 0 1 {name=lPNBd lab=PN}
C {devices/lab_pin.sym} 980 1270 0 0 {name=lPNBg lab=CLKI}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=lPNBs lab=VSS}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=lPNBb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1270 0 0 {name=MPNC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1240 0 1 {name=lPNCd lab=PCHBB}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=lPNCg lab=WLD4}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=lPNCs lab=VSS}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=lPNCb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1150 0 0 {name=MPOP l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=lPOPs lab=VDD}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=lPOPg lab=PCHBB}
C {devices/lab_pin.sym} 1420 1180 0 1 {name=lPOPd lab=PCHB}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=lPOPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1270 0 0 {name=MPON l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=lPONd lab=PCHB}
C {devices/lab_pin.sym} 1380 1270 0 0 {name=lPONg lab=PCHBB}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=lPONs lab=VSS}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=lPONb lab=VSS}
