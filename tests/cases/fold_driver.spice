** a two-device stand-in for kt_wldrv, for tests/test_fold.py
.subckt kt_wldrv PA PB ACCR ACCW ASSIST VWL RWL WWL TAIL VDD VSS
*.PININFO PA:I PB:I
XMP WWLB PA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN WWLB PB
+ VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends
