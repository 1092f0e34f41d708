** a stand-in for kt_wldrv with an element that is not a kit transistor, for tests/test_fold.py
.subckt kt_wldrv PA PB ACCR ACCW ASSIST VWL RWL WWL TAIL VDD VSS
XMP WWLB PA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
R1 WWLB VSS 10k
.ends
