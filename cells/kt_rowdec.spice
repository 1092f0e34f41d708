* koktail row decoder: predecoders, sixteen wordline drivers, boost and replica wordline

.subckt kt_rowdec A0 A1 A2 A3 ACCR ACCW ASSIST
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7 TAIL8 TAIL9 TAIL10 TAIL11 TAIL12 TAIL13 TAIL14 TAIL15
+ WLREP VWL VDD VSS

* predecoders
xpredeclow A0 A1 PA0 PA1 PA2 PA3 VDD VSS kt_predec
xpredechigh A2 A3 PB0 PB1 PB2 PB3 VDD VSS kt_predec

* wordline drivers, row r on PA[r mod 4] and PB[r div 4]
xdrv0 PA0 PB0 ACCR ACCW ASSIST VWL RWL0 WWL0 TAIL0 VDD VSS kt_wldrv
xdrv1 PA1 PB0 ACCR ACCW ASSIST VWL RWL1 WWL1 TAIL1 VDD VSS kt_wldrv
xdrv2 PA2 PB0 ACCR ACCW ASSIST VWL RWL2 WWL2 TAIL2 VDD VSS kt_wldrv
xdrv3 PA3 PB0 ACCR ACCW ASSIST VWL RWL3 WWL3 TAIL3 VDD VSS kt_wldrv
xdrv4 PA0 PB1 ACCR ACCW ASSIST VWL RWL4 WWL4 TAIL4 VDD VSS kt_wldrv
xdrv5 PA1 PB1 ACCR ACCW ASSIST VWL RWL5 WWL5 TAIL5 VDD VSS kt_wldrv
xdrv6 PA2 PB1 ACCR ACCW ASSIST VWL RWL6 WWL6 TAIL6 VDD VSS kt_wldrv
xdrv7 PA3 PB1 ACCR ACCW ASSIST VWL RWL7 WWL7 TAIL7 VDD VSS kt_wldrv
xdrv8 PA0 PB2 ACCR ACCW ASSIST VWL RWL8 WWL8 TAIL8 VDD VSS kt_wldrv
xdrv9 PA1 PB2 ACCR ACCW ASSIST VWL RWL9 WWL9 TAIL9 VDD VSS kt_wldrv
xdrv10 PA2 PB2 ACCR ACCW ASSIST VWL RWL10 WWL10 TAIL10 VDD VSS kt_wldrv
xdrv11 PA3 PB2 ACCR ACCW ASSIST VWL RWL11 WWL11 TAIL11 VDD VSS kt_wldrv
xdrv12 PA0 PB3 ACCR ACCW ASSIST VWL RWL12 WWL12 TAIL12 VDD VSS kt_wldrv
xdrv13 PA1 PB3 ACCR ACCW ASSIST VWL RWL13 WWL13 TAIL13 VDD VSS kt_wldrv
xdrv14 PA2 PB3 ACCR ACCW ASSIST VWL RWL14 WWL14 TAIL14 VDD VSS kt_wldrv
xdrv15 PA3 PB3 ACCR ACCW ASSIST VWL RWL15 WWL15 TAIL15 VDD VSS kt_wldrv

* boost of the shared wordline supply VWL
xboost ASSIST VWL VDD VSS kt_boost

* replica wordline
* It follows ACCR or ACCW through the pull-up of a WWL driver and a weaker
* pull-down, and carries sixteen NW gates and the row wire, so it falls a little
* later than any real wordline and kt_phase knows when they are all off.
xrepn0 REPB ACCR VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xrepn1 REPB ACCW VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xrepp0 REPS ACCR VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xrepp1 REPB ACCW REPS VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xrepdp WLREP REPB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1
xrepdn WLREP REPB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xrepg0 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg1 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg2 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg3 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg4 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg5 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg6 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg7 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg8 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg9 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg10 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg11 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg12 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg13 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg14 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xrepg15 VSS WLREP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1

.ends kt_rowdec
