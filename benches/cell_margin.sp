koktail cell margins: write ceiling against trip point, row write, read, hold and leakage
.include ../cells/kt_row_wired.spice

* Cell with a long NR and the same tail, for the no-boost alternative
.subckt long_nr_cell WBL RL WWL RWL VT VDDA VSS lnr=1
xpl QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
xnl QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xpr Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xnr Q QB VT VSS sg13_lv_nmos w=0.15u l={lnr*1u} ng=1 m=1
xnw WBL WWL Q VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
xnrd RL RWL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends long_nr_cell

.subckt long_nr_row
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+ WWL RWL TAIL VDD VDDA VSS lnr=1
xc0 WBL0 RL0 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc1 WBL1 RL1 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc2 WBL2 RL2 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc3 WBL3 RL3 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc4 WBL4 RL4 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc5 WBL5 RL5 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc6 WBL6 RL6 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc7 WBL7 RL7 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc8 WBL8 RL8 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc9 WBL9 RL9 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc10 WBL10 RL10 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc11 WBL11 RL11 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc12 WBL12 RL12 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc13 WBL13 RL13 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc14 WBL14 RL14 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xc15 WBL15 RL15 WWL RWL VT VDDA VSS long_nr_cell lnr={lnr}
xmt VT TAIL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
xml VT TAIL VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=6 m=1
xwwwl WWL VSS cparasitic c=9f
xwrwl RWL VSS cparasitic c=9f
xwvt VT VSS cparasitic c=9f
xwtail TAIL VSS cparasitic c=1f
.ends long_nr_row

* Worst word held in a row: cell 0 driven to 1 with its QB held high, fifteen
* zeros on WBLs held low, tail off. A 1 uA sink on Q sets the ceiling, about
* what charges Q (1.5 fF) through the trip point within 1 ns.
.subckt worst_word WWL VDD VDDA VSS
rb0 VDD WBL0 1k
rb1 VSS WBL1 1k
rb2 VSS WBL2 1k
rb3 VSS WBL3 1k
rb4 VSS WBL4 1k
rb5 VSS WBL5 1k
rb6 VSS WBL6 1k
rb7 VSS WBL7 1k
rb8 VSS WBL8 1k
rb9 VSS WBL9 1k
rb10 VSS WBL10 1k
rb11 VSS WBL11 1k
rb12 VSS WBL12 1k
rb13 VSS WBL13 1k
rb14 VSS WBL14 1k
rb15 VSS WBL15 1k
rtail TAIL VSS 1k
rrwl RWL VSS 1k
xrow WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WWL RWL TAIL VDD VDDA VSS kt_row_wired
vqb xrow.xc0.qb VSS {vdd}
iq xrow.xc0.q VSS 1u
.ends worst_word

.subckt worst_word_long WWL VDD VDDA VSS lnr=1
rb0 VDD WBL0 1k
rb1 VSS WBL1 1k
rb2 VSS WBL2 1k
rb3 VSS WBL3 1k
rb4 VSS WBL4 1k
rb5 VSS WBL5 1k
rb6 VSS WBL6 1k
rb7 VSS WBL7 1k
rb8 VSS WBL8 1k
rb9 VSS WBL9 1k
rb10 VSS WBL10 1k
rb11 VSS WBL11 1k
rb12 VSS WBL12 1k
rb13 VSS WBL13 1k
rb14 VSS WBL14 1k
rb15 VSS WBL15 1k
rtail TAIL VSS 1k
rrwl RWL VSS 1k
xrow WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WWL RWL TAIL VDD VDDA VSS long_nr_row lnr={lnr}
vqb xrow.xc0.qb VSS {vdd}
iq xrow.xc0.q VSS 1u
.ends worst_word_long

* Row written through a write: WBLs from the data through 1 kohm, WWL and TAIL
* through 1 kohm with 100 ps edges. WWL rises at 1 ns and is boosted at 1.4 ns,
* TAIL falls at 1.2 ns and rises at 9 ns, WWL falls at 9.5 ns.
.subckt written_row WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WWL TAIL VDD VDDA VSS
rrwl RWL VSS 1k
xrow WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WWL RWL TAIL VDD VDDA VSS kt_row_wired
xwbl0 WBL0 VSS cparasitic c=96f
xwbl1 WBL1 VSS cparasitic c=96f
xwbl2 WBL2 VSS cparasitic c=96f
xwbl3 WBL3 VSS cparasitic c=96f
xwbl4 WBL4 VSS cparasitic c=96f
xwbl5 WBL5 VSS cparasitic c=96f
xwbl6 WBL6 VSS cparasitic c=96f
xwbl7 WBL7 VSS cparasitic c=96f
xwbl8 WBL8 VSS cparasitic c=96f
xwbl9 WBL9 VSS cparasitic c=96f
xwbl10 WBL10 VSS cparasitic c=96f
xwbl11 WBL11 VSS cparasitic c=96f
xwbl12 WBL12 VSS cparasitic c=96f
xwbl13 WBL13 VSS cparasitic c=96f
xwbl14 WBL14 VSS cparasitic c=96f
xwbl15 WBL15 VSS cparasitic c=96f
.ends written_row

* Idle cell for leakage: wordlines low, VT at VSS, RL and WBL at VDD
.subckt idle_cell VDD VDDA VSS
xcell VDD VDD VSS VSS VSS VDDA VSS kt_bitcell
.ends idle_cell

.subckt idle_long_cell VDD VDDA VSS lnr=1
xcell VDD VDD VSS VSS VSS VDDA VSS long_nr_cell lnr={lnr}
.ends idle_long_cell

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* ceiling of Q in the worst word, WWL at VDD and boosted to 1.16 VDD, the lowest boost with the extracted wordline load (ss_cold)
vwwl_plain wwl_plain_source 0 {vdd}
rwwl_plain wwl_plain_source wwl_plain 1k
vwwl_boost wwl_boost_source 0 {1.16*vdd}
rwwl_boost wwl_boost_source wwl_boost 1k
xplain wwl_plain vdd vdda 0 worst_word
xboost wwl_boost vdd vdda 0 worst_word

* same with a long NR and no boost
xlong0u5 wwl_plain vdd vdda 0 worst_word_long lnr=0.5
xlong1u wwl_plain vdd vdda 0 worst_word_long lnr=1
xlong2u wwl_plain vdd vdda 0 worst_word_long lnr=2
xlong5u wwl_plain vdd vdda 0 worst_word_long lnr=5
xlong10u wwl_plain vdd vdda 0 worst_word_long lnr=10

* Trip points. Q follows QB through a unity source, so the PL/NL inverter
* settles at its own trip point. A slow ramp is no substitute at -40 C, where QB
* lags by hundreds of millivolts near the trip point.
xtrip_write vdd vdd 0 0 0 vdda 0 kt_bitcell
etrip_write xtrip_write.q 0 xtrip_write.qb 0 1
xtrip_read vdd vdd 0 0 0 vdda 0 kt_bitcell
etrip_read xtrip_read.qb 0 xtrip_read.q 0 1

* read of a stored 1 with RL held at VDD, the largest bump on QB
vrwl rwl_source 0 {vdd}
rrwl rwl_source rwl 1k
xread vdd vdd 0 rwl 0 vdda 0 kt_bitcell

* row writes: 0x0000 to 0x0001 (the lone 1), 0xFFFF to 0xFFFE (the lone 0, VT
* lifted highest) and 0xFFFF to 0x0001 (fifteen cells flip to 0)
vwwl wwl_source 0 pwl(0 0 1n 0 1.1n {vdd} 1.4n {vdd} 1.5n {1.16*vdd} 9.5n {1.16*vdd} 9.6n 0)
vtail tail_source 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 9n 0 9.1n {vdd})
rwwl_one wwl_source wwl_one 1k
rtail_one tail_source tail_one 1k
rwwl_zero wwl_source wwl_zero 1k
rtail_zero tail_source tail_zero 1k
rwwl_flip wwl_source wwl_flip 1k
rtail_flip tail_source tail_flip 1k
rone0 vdd wone0 1k
rzero0 0 wzero0 1k
rflip0 vdd wflip0 1k
rone1 0 wone1 1k
rone2 0 wone2 1k
rone3 0 wone3 1k
rone4 0 wone4 1k
rone5 0 wone5 1k
rone6 0 wone6 1k
rone7 0 wone7 1k
rone8 0 wone8 1k
rone9 0 wone9 1k
rone10 0 wone10 1k
rone11 0 wone11 1k
rone12 0 wone12 1k
rone13 0 wone13 1k
rone14 0 wone14 1k
rone15 0 wone15 1k
rzero1 vdd wzero1 1k
rzero2 vdd wzero2 1k
rzero3 vdd wzero3 1k
rzero4 vdd wzero4 1k
rzero5 vdd wzero5 1k
rzero6 vdd wzero6 1k
rzero7 vdd wzero7 1k
rzero8 vdd wzero8 1k
rzero9 vdd wzero9 1k
rzero10 vdd wzero10 1k
rzero11 vdd wzero11 1k
rzero12 vdd wzero12 1k
rzero13 vdd wzero13 1k
rzero14 vdd wzero14 1k
rzero15 vdd wzero15 1k
rflip1 0 wflip1 1k
rflip2 0 wflip2 1k
rflip3 0 wflip3 1k
rflip4 0 wflip4 1k
rflip5 0 wflip5 1k
rflip6 0 wflip6 1k
rflip7 0 wflip7 1k
rflip8 0 wflip8 1k
rflip9 0 wflip9 1k
rflip10 0 wflip10 1k
rflip11 0 wflip11 1k
rflip12 0 wflip12 1k
rflip13 0 wflip13 1k
rflip14 0 wflip14 1k
rflip15 0 wflip15 1k
xone wone0 wone1 wone2 wone3 wone4 wone5 wone6 wone7 wone8 wone9 wone10 wone11 wone12 wone13 wone14 wone15
+ wwl_one tail_one vdd vdda 0 written_row
xzero wzero0 wzero1 wzero2 wzero3 wzero4 wzero5 wzero6 wzero7 wzero8 wzero9 wzero10 wzero11 wzero12 wzero13 wzero14 wzero15
+ wwl_zero tail_zero vdd vdda 0 written_row
xflip wflip0 wflip1 wflip2 wflip3 wflip4 wflip5 wflip6 wflip7 wflip8 wflip9 wflip10 wflip11 wflip12 wflip13 wflip14 wflip15
+ wwl_flip tail_flip vdd vdda 0 written_row

* hold at 0.85 V and 0.7 V on VDDA, with RL and WBL at 1.08 V and at 1.32 V
vret85 vret85 0 0.85
vret70 vret70 0 0.7
vbl108 vbl108 0 1.08
vbl132 vbl132 0 1.32
xhold85_low_zero vbl108 vret85 0 idle_cell
xhold85_low_one vbl108 vret85 0 idle_cell
xhold85_high_zero vbl132 vret85 0 idle_cell
xhold85_high_one vbl132 vret85 0 idle_cell
xhold70_low_zero vbl108 vret70 0 idle_cell
xhold70_low_one vbl108 vret70 0 idle_cell
xhold70_high_zero vbl132 vret70 0 idle_cell
xhold70_high_one vbl132 vret70 0 idle_cell

* leakage on VDDA of one idle cell holding 0 and 1, VDDA = VDD
vleak_zero vdd leak_zero 0
vleak_one vdd leak_one 0
xleak_zero vdd leak_zero 0 idle_cell
xleak_one vdd leak_one 0 idle_cell
vlong_zero0u5 vdd long_zero0u5 0
vlong_one0u5 vdd long_one0u5 0
vlong_zero1u vdd long_zero1u 0
vlong_one1u vdd long_one1u 0
vlong_zero2u vdd long_zero2u 0
vlong_one2u vdd long_one2u 0
vlong_zero5u vdd long_zero5u 0
vlong_one5u vdd long_one5u 0
vlong_zero10u vdd long_zero10u 0
vlong_one10u vdd long_one10u 0
xlong_zero0u5 vdd long_zero0u5 0 idle_long_cell lnr=0.5
xlong_one0u5 vdd long_one0u5 0 idle_long_cell lnr=0.5
xlong_zero1u vdd long_zero1u 0 idle_long_cell lnr=1
xlong_one1u vdd long_one1u 0 idle_long_cell lnr=1
xlong_zero2u vdd long_zero2u 0 idle_long_cell lnr=2
xlong_one2u vdd long_one2u 0 idle_long_cell lnr=2
xlong_zero5u vdd long_zero5u 0 idle_long_cell lnr=5
xlong_one5u vdd long_one5u 0 idle_long_cell lnr=5
xlong_zero10u vdd long_zero10u 0 idle_long_cell lnr=10
xlong_one10u vdd long_one10u 0 idle_long_cell lnr=10

* initial states
.ic v(xplain.xrow.xc0.q)=0
.ic v(xplain.xrow.xc1.q)=0 v(xplain.xrow.xc1.qb)={vdd} v(xplain.xrow.xc2.q)=0 v(xplain.xrow.xc2.qb)={vdd} v(xplain.xrow.xc3.q)=0 v(xplain.xrow.xc3.qb)={vdd} v(xplain.xrow.xc4.q)=0 v(xplain.xrow.xc4.qb)={vdd}
.ic v(xplain.xrow.xc5.q)=0 v(xplain.xrow.xc5.qb)={vdd} v(xplain.xrow.xc6.q)=0 v(xplain.xrow.xc6.qb)={vdd} v(xplain.xrow.xc7.q)=0 v(xplain.xrow.xc7.qb)={vdd} v(xplain.xrow.xc8.q)=0 v(xplain.xrow.xc8.qb)={vdd}
.ic v(xplain.xrow.xc9.q)=0 v(xplain.xrow.xc9.qb)={vdd} v(xplain.xrow.xc10.q)=0 v(xplain.xrow.xc10.qb)={vdd} v(xplain.xrow.xc11.q)=0 v(xplain.xrow.xc11.qb)={vdd} v(xplain.xrow.xc12.q)=0 v(xplain.xrow.xc12.qb)={vdd}
.ic v(xplain.xrow.xc13.q)=0 v(xplain.xrow.xc13.qb)={vdd} v(xplain.xrow.xc14.q)=0 v(xplain.xrow.xc14.qb)={vdd} v(xplain.xrow.xc15.q)=0 v(xplain.xrow.xc15.qb)={vdd}
.ic v(xboost.xrow.xc0.q)=0
.ic v(xboost.xrow.xc1.q)=0 v(xboost.xrow.xc1.qb)={vdd} v(xboost.xrow.xc2.q)=0 v(xboost.xrow.xc2.qb)={vdd} v(xboost.xrow.xc3.q)=0 v(xboost.xrow.xc3.qb)={vdd} v(xboost.xrow.xc4.q)=0 v(xboost.xrow.xc4.qb)={vdd}
.ic v(xboost.xrow.xc5.q)=0 v(xboost.xrow.xc5.qb)={vdd} v(xboost.xrow.xc6.q)=0 v(xboost.xrow.xc6.qb)={vdd} v(xboost.xrow.xc7.q)=0 v(xboost.xrow.xc7.qb)={vdd} v(xboost.xrow.xc8.q)=0 v(xboost.xrow.xc8.qb)={vdd}
.ic v(xboost.xrow.xc9.q)=0 v(xboost.xrow.xc9.qb)={vdd} v(xboost.xrow.xc10.q)=0 v(xboost.xrow.xc10.qb)={vdd} v(xboost.xrow.xc11.q)=0 v(xboost.xrow.xc11.qb)={vdd} v(xboost.xrow.xc12.q)=0 v(xboost.xrow.xc12.qb)={vdd}
.ic v(xboost.xrow.xc13.q)=0 v(xboost.xrow.xc13.qb)={vdd} v(xboost.xrow.xc14.q)=0 v(xboost.xrow.xc14.qb)={vdd} v(xboost.xrow.xc15.q)=0 v(xboost.xrow.xc15.qb)={vdd}
.ic v(xlong0u5.xrow.xc0.q)=0
.ic v(xlong0u5.xrow.xc1.q)=0 v(xlong0u5.xrow.xc1.qb)={vdd} v(xlong0u5.xrow.xc2.q)=0 v(xlong0u5.xrow.xc2.qb)={vdd} v(xlong0u5.xrow.xc3.q)=0 v(xlong0u5.xrow.xc3.qb)={vdd} v(xlong0u5.xrow.xc4.q)=0 v(xlong0u5.xrow.xc4.qb)={vdd}
.ic v(xlong0u5.xrow.xc5.q)=0 v(xlong0u5.xrow.xc5.qb)={vdd} v(xlong0u5.xrow.xc6.q)=0 v(xlong0u5.xrow.xc6.qb)={vdd} v(xlong0u5.xrow.xc7.q)=0 v(xlong0u5.xrow.xc7.qb)={vdd} v(xlong0u5.xrow.xc8.q)=0 v(xlong0u5.xrow.xc8.qb)={vdd}
.ic v(xlong0u5.xrow.xc9.q)=0 v(xlong0u5.xrow.xc9.qb)={vdd} v(xlong0u5.xrow.xc10.q)=0 v(xlong0u5.xrow.xc10.qb)={vdd} v(xlong0u5.xrow.xc11.q)=0 v(xlong0u5.xrow.xc11.qb)={vdd} v(xlong0u5.xrow.xc12.q)=0 v(xlong0u5.xrow.xc12.qb)={vdd}
.ic v(xlong0u5.xrow.xc13.q)=0 v(xlong0u5.xrow.xc13.qb)={vdd} v(xlong0u5.xrow.xc14.q)=0 v(xlong0u5.xrow.xc14.qb)={vdd} v(xlong0u5.xrow.xc15.q)=0 v(xlong0u5.xrow.xc15.qb)={vdd}
.ic v(xlong1u.xrow.xc0.q)=0
.ic v(xlong1u.xrow.xc1.q)=0 v(xlong1u.xrow.xc1.qb)={vdd} v(xlong1u.xrow.xc2.q)=0 v(xlong1u.xrow.xc2.qb)={vdd} v(xlong1u.xrow.xc3.q)=0 v(xlong1u.xrow.xc3.qb)={vdd} v(xlong1u.xrow.xc4.q)=0 v(xlong1u.xrow.xc4.qb)={vdd}
.ic v(xlong1u.xrow.xc5.q)=0 v(xlong1u.xrow.xc5.qb)={vdd} v(xlong1u.xrow.xc6.q)=0 v(xlong1u.xrow.xc6.qb)={vdd} v(xlong1u.xrow.xc7.q)=0 v(xlong1u.xrow.xc7.qb)={vdd} v(xlong1u.xrow.xc8.q)=0 v(xlong1u.xrow.xc8.qb)={vdd}
.ic v(xlong1u.xrow.xc9.q)=0 v(xlong1u.xrow.xc9.qb)={vdd} v(xlong1u.xrow.xc10.q)=0 v(xlong1u.xrow.xc10.qb)={vdd} v(xlong1u.xrow.xc11.q)=0 v(xlong1u.xrow.xc11.qb)={vdd} v(xlong1u.xrow.xc12.q)=0 v(xlong1u.xrow.xc12.qb)={vdd}
.ic v(xlong1u.xrow.xc13.q)=0 v(xlong1u.xrow.xc13.qb)={vdd} v(xlong1u.xrow.xc14.q)=0 v(xlong1u.xrow.xc14.qb)={vdd} v(xlong1u.xrow.xc15.q)=0 v(xlong1u.xrow.xc15.qb)={vdd}
.ic v(xlong2u.xrow.xc0.q)=0
.ic v(xlong2u.xrow.xc1.q)=0 v(xlong2u.xrow.xc1.qb)={vdd} v(xlong2u.xrow.xc2.q)=0 v(xlong2u.xrow.xc2.qb)={vdd} v(xlong2u.xrow.xc3.q)=0 v(xlong2u.xrow.xc3.qb)={vdd} v(xlong2u.xrow.xc4.q)=0 v(xlong2u.xrow.xc4.qb)={vdd}
.ic v(xlong2u.xrow.xc5.q)=0 v(xlong2u.xrow.xc5.qb)={vdd} v(xlong2u.xrow.xc6.q)=0 v(xlong2u.xrow.xc6.qb)={vdd} v(xlong2u.xrow.xc7.q)=0 v(xlong2u.xrow.xc7.qb)={vdd} v(xlong2u.xrow.xc8.q)=0 v(xlong2u.xrow.xc8.qb)={vdd}
.ic v(xlong2u.xrow.xc9.q)=0 v(xlong2u.xrow.xc9.qb)={vdd} v(xlong2u.xrow.xc10.q)=0 v(xlong2u.xrow.xc10.qb)={vdd} v(xlong2u.xrow.xc11.q)=0 v(xlong2u.xrow.xc11.qb)={vdd} v(xlong2u.xrow.xc12.q)=0 v(xlong2u.xrow.xc12.qb)={vdd}
.ic v(xlong2u.xrow.xc13.q)=0 v(xlong2u.xrow.xc13.qb)={vdd} v(xlong2u.xrow.xc14.q)=0 v(xlong2u.xrow.xc14.qb)={vdd} v(xlong2u.xrow.xc15.q)=0 v(xlong2u.xrow.xc15.qb)={vdd}
.ic v(xlong5u.xrow.xc0.q)=0
.ic v(xlong5u.xrow.xc1.q)=0 v(xlong5u.xrow.xc1.qb)={vdd} v(xlong5u.xrow.xc2.q)=0 v(xlong5u.xrow.xc2.qb)={vdd} v(xlong5u.xrow.xc3.q)=0 v(xlong5u.xrow.xc3.qb)={vdd} v(xlong5u.xrow.xc4.q)=0 v(xlong5u.xrow.xc4.qb)={vdd}
.ic v(xlong5u.xrow.xc5.q)=0 v(xlong5u.xrow.xc5.qb)={vdd} v(xlong5u.xrow.xc6.q)=0 v(xlong5u.xrow.xc6.qb)={vdd} v(xlong5u.xrow.xc7.q)=0 v(xlong5u.xrow.xc7.qb)={vdd} v(xlong5u.xrow.xc8.q)=0 v(xlong5u.xrow.xc8.qb)={vdd}
.ic v(xlong5u.xrow.xc9.q)=0 v(xlong5u.xrow.xc9.qb)={vdd} v(xlong5u.xrow.xc10.q)=0 v(xlong5u.xrow.xc10.qb)={vdd} v(xlong5u.xrow.xc11.q)=0 v(xlong5u.xrow.xc11.qb)={vdd} v(xlong5u.xrow.xc12.q)=0 v(xlong5u.xrow.xc12.qb)={vdd}
.ic v(xlong5u.xrow.xc13.q)=0 v(xlong5u.xrow.xc13.qb)={vdd} v(xlong5u.xrow.xc14.q)=0 v(xlong5u.xrow.xc14.qb)={vdd} v(xlong5u.xrow.xc15.q)=0 v(xlong5u.xrow.xc15.qb)={vdd}
.ic v(xlong10u.xrow.xc0.q)=0
.ic v(xlong10u.xrow.xc1.q)=0 v(xlong10u.xrow.xc1.qb)={vdd} v(xlong10u.xrow.xc2.q)=0 v(xlong10u.xrow.xc2.qb)={vdd} v(xlong10u.xrow.xc3.q)=0 v(xlong10u.xrow.xc3.qb)={vdd} v(xlong10u.xrow.xc4.q)=0 v(xlong10u.xrow.xc4.qb)={vdd}
.ic v(xlong10u.xrow.xc5.q)=0 v(xlong10u.xrow.xc5.qb)={vdd} v(xlong10u.xrow.xc6.q)=0 v(xlong10u.xrow.xc6.qb)={vdd} v(xlong10u.xrow.xc7.q)=0 v(xlong10u.xrow.xc7.qb)={vdd} v(xlong10u.xrow.xc8.q)=0 v(xlong10u.xrow.xc8.qb)={vdd}
.ic v(xlong10u.xrow.xc9.q)=0 v(xlong10u.xrow.xc9.qb)={vdd} v(xlong10u.xrow.xc10.q)=0 v(xlong10u.xrow.xc10.qb)={vdd} v(xlong10u.xrow.xc11.q)=0 v(xlong10u.xrow.xc11.qb)={vdd} v(xlong10u.xrow.xc12.q)=0 v(xlong10u.xrow.xc12.qb)={vdd}
.ic v(xlong10u.xrow.xc13.q)=0 v(xlong10u.xrow.xc13.qb)={vdd} v(xlong10u.xrow.xc14.q)=0 v(xlong10u.xrow.xc14.qb)={vdd} v(xlong10u.xrow.xc15.q)=0 v(xlong10u.xrow.xc15.qb)={vdd}
.ic v(xread.q)={vdd} v(xread.qb)=0
.ic v(xhold85_low_zero.xcell.q)=0 v(xhold85_low_zero.xcell.qb)=0.85
.ic v(xhold85_low_one.xcell.q)=0.85 v(xhold85_low_one.xcell.qb)=0
.ic v(xhold85_high_zero.xcell.q)=0 v(xhold85_high_zero.xcell.qb)=0.85
.ic v(xhold85_high_one.xcell.q)=0.85 v(xhold85_high_one.xcell.qb)=0
.ic v(xhold70_low_zero.xcell.q)=0 v(xhold70_low_zero.xcell.qb)=0.7
.ic v(xhold70_low_one.xcell.q)=0.7 v(xhold70_low_one.xcell.qb)=0
.ic v(xhold70_high_zero.xcell.q)=0 v(xhold70_high_zero.xcell.qb)=0.7
.ic v(xhold70_high_one.xcell.q)=0.7 v(xhold70_high_one.xcell.qb)=0
.ic v(xleak_zero.xcell.q)=0 v(xleak_zero.xcell.qb)={vdd}
.ic v(xleak_one.xcell.q)={vdd} v(xleak_one.xcell.qb)=0
.ic v(xlong_zero0u5.xcell.q)=0 v(xlong_zero0u5.xcell.qb)={vdd}
.ic v(xlong_one0u5.xcell.q)={vdd} v(xlong_one0u5.xcell.qb)=0
.ic v(xlong_zero1u.xcell.q)=0 v(xlong_zero1u.xcell.qb)={vdd}
.ic v(xlong_one1u.xcell.q)={vdd} v(xlong_one1u.xcell.qb)=0
.ic v(xlong_zero2u.xcell.q)=0 v(xlong_zero2u.xcell.qb)={vdd}
.ic v(xlong_one2u.xcell.q)={vdd} v(xlong_one2u.xcell.qb)=0
.ic v(xlong_zero5u.xcell.q)=0 v(xlong_zero5u.xcell.qb)={vdd}
.ic v(xlong_one5u.xcell.q)={vdd} v(xlong_one5u.xcell.qb)=0
.ic v(xlong_zero10u.xcell.q)=0 v(xlong_zero10u.xcell.qb)={vdd}
.ic v(xlong_one10u.xcell.q)={vdd} v(xlong_one10u.xcell.qb)=0
.ic v(xone.xrow.xc0.q)=0 v(xone.xrow.xc0.qb)={vdd}
.ic v(xone.xrow.xc1.q)=0 v(xone.xrow.xc1.qb)={vdd}
.ic v(xone.xrow.xc2.q)=0 v(xone.xrow.xc2.qb)={vdd}
.ic v(xone.xrow.xc3.q)=0 v(xone.xrow.xc3.qb)={vdd}
.ic v(xone.xrow.xc4.q)=0 v(xone.xrow.xc4.qb)={vdd}
.ic v(xone.xrow.xc5.q)=0 v(xone.xrow.xc5.qb)={vdd}
.ic v(xone.xrow.xc6.q)=0 v(xone.xrow.xc6.qb)={vdd}
.ic v(xone.xrow.xc7.q)=0 v(xone.xrow.xc7.qb)={vdd}
.ic v(xone.xrow.xc8.q)=0 v(xone.xrow.xc8.qb)={vdd}
.ic v(xone.xrow.xc9.q)=0 v(xone.xrow.xc9.qb)={vdd}
.ic v(xone.xrow.xc10.q)=0 v(xone.xrow.xc10.qb)={vdd}
.ic v(xone.xrow.xc11.q)=0 v(xone.xrow.xc11.qb)={vdd}
.ic v(xone.xrow.xc12.q)=0 v(xone.xrow.xc12.qb)={vdd}
.ic v(xone.xrow.xc13.q)=0 v(xone.xrow.xc13.qb)={vdd}
.ic v(xone.xrow.xc14.q)=0 v(xone.xrow.xc14.qb)={vdd}
.ic v(xone.xrow.xc15.q)=0 v(xone.xrow.xc15.qb)={vdd}
.ic v(xzero.xrow.xc0.q)={vdd} v(xzero.xrow.xc0.qb)=0
.ic v(xzero.xrow.xc1.q)={vdd} v(xzero.xrow.xc1.qb)=0
.ic v(xzero.xrow.xc2.q)={vdd} v(xzero.xrow.xc2.qb)=0
.ic v(xzero.xrow.xc3.q)={vdd} v(xzero.xrow.xc3.qb)=0
.ic v(xzero.xrow.xc4.q)={vdd} v(xzero.xrow.xc4.qb)=0
.ic v(xzero.xrow.xc5.q)={vdd} v(xzero.xrow.xc5.qb)=0
.ic v(xzero.xrow.xc6.q)={vdd} v(xzero.xrow.xc6.qb)=0
.ic v(xzero.xrow.xc7.q)={vdd} v(xzero.xrow.xc7.qb)=0
.ic v(xzero.xrow.xc8.q)={vdd} v(xzero.xrow.xc8.qb)=0
.ic v(xzero.xrow.xc9.q)={vdd} v(xzero.xrow.xc9.qb)=0
.ic v(xzero.xrow.xc10.q)={vdd} v(xzero.xrow.xc10.qb)=0
.ic v(xzero.xrow.xc11.q)={vdd} v(xzero.xrow.xc11.qb)=0
.ic v(xzero.xrow.xc12.q)={vdd} v(xzero.xrow.xc12.qb)=0
.ic v(xzero.xrow.xc13.q)={vdd} v(xzero.xrow.xc13.qb)=0
.ic v(xzero.xrow.xc14.q)={vdd} v(xzero.xrow.xc14.qb)=0
.ic v(xzero.xrow.xc15.q)={vdd} v(xzero.xrow.xc15.qb)=0
.ic v(xflip.xrow.xc0.q)={vdd} v(xflip.xrow.xc0.qb)=0
.ic v(xflip.xrow.xc1.q)={vdd} v(xflip.xrow.xc1.qb)=0
.ic v(xflip.xrow.xc2.q)={vdd} v(xflip.xrow.xc2.qb)=0
.ic v(xflip.xrow.xc3.q)={vdd} v(xflip.xrow.xc3.qb)=0
.ic v(xflip.xrow.xc4.q)={vdd} v(xflip.xrow.xc4.qb)=0
.ic v(xflip.xrow.xc5.q)={vdd} v(xflip.xrow.xc5.qb)=0
.ic v(xflip.xrow.xc6.q)={vdd} v(xflip.xrow.xc6.qb)=0
.ic v(xflip.xrow.xc7.q)={vdd} v(xflip.xrow.xc7.qb)=0
.ic v(xflip.xrow.xc8.q)={vdd} v(xflip.xrow.xc8.qb)=0
.ic v(xflip.xrow.xc9.q)={vdd} v(xflip.xrow.xc9.qb)=0
.ic v(xflip.xrow.xc10.q)={vdd} v(xflip.xrow.xc10.qb)=0
.ic v(xflip.xrow.xc11.q)={vdd} v(xflip.xrow.xc11.qb)=0
.ic v(xflip.xrow.xc12.q)={vdd} v(xflip.xrow.xc12.qb)=0
.ic v(xflip.xrow.xc13.q)={vdd} v(xflip.xrow.xc13.qb)=0
.ic v(xflip.xrow.xc14.q)={vdd} v(xflip.xrow.xc14.qb)=0
.ic v(xflip.xrow.xc15.q)={vdd} v(xflip.xrow.xc15.qb)=0

.save vdd wwl_one tail_one
.save v(xplain.xrow.xc0.q) v(xboost.xrow.xc0.q) v(xboost.xrow.vt) v(xplain.xrow.vt)
.save v(xboost.xrow.xc1.q) v(xplain.xrow.xc1.q)
.save v(xlong0u5.xrow.xc0.q) v(xlong1u.xrow.xc0.q) v(xlong2u.xrow.xc0.q)
.save v(xlong5u.xrow.xc0.q) v(xlong10u.xrow.xc0.q)
.save v(xtrip_write.qb) v(xtrip_read.q) v(xread.qb) v(xread.q)
.save v(xone.xrow.xc0.q) v(xone.xrow.xc1.q) v(xone.xrow.vt)
.save v(xzero.xrow.xc0.q) v(xzero.xrow.vt)
.save v(xflip.xrow.xc0.q) v(xflip.xrow.xc1.q) v(xflip.xrow.xc15.q) v(xflip.xrow.vt)
.save v(xhold85_low_zero.xcell.q) v(xhold85_low_one.xcell.q) v(xhold85_high_zero.xcell.q) v(xhold85_high_one.xcell.q)
.save v(xhold70_low_zero.xcell.q) v(xhold70_low_one.xcell.q) v(xhold70_high_zero.xcell.q) v(xhold70_high_one.xcell.q)
.save i(vleak_zero) i(vleak_one)
.save i(vlong_zero0u5) i(vlong_one0u5) i(vlong_zero1u) i(vlong_one1u) i(vlong_zero2u) i(vlong_one2u)
.save i(vlong_zero5u) i(vlong_one5u) i(vlong_zero10u) i(vlong_one10u)

* The operating point with every latch held by .ic needs more Newton
* iterations than the default under mismatch at ss_cold.
.option itl1=1000

.control
set num_threads=1
tran 20p 30n

* a measure that fails leaves these, which read as failures
let t_one = 1
let t_zero = 1
let t_flip = 1
let t_flip_last = 1
let t_vt_low = 1
let h85_low_zero = 99
let h85_high_zero = 99
let h70_low_zero = 99
let h70_high_zero = 99
let h85_low_one = -99
let h85_high_one = -99
let h70_low_one = -99
let h70_high_one = -99

* thresholds from the supply
meas tran vsupply find v(vdd) at=1n
let high = 0.9 * vsupply
let low = 0.1 * vsupply
let half = 0.5 * vsupply

* write ceiling and trip point
meas tran trip_write find v(xtrip_write.qb) at=12n
meas tran ceiling_plain find v(xplain.xrow.xc0.q) at=12n
meas tran ceiling_boost find v(xboost.xrow.xc0.q) at=12n
meas tran vt_plain find v(xplain.xrow.vt) at=12n
meas tran vt_boost find v(xboost.xrow.vt) at=12n
meas tran q_zero_plain find v(xplain.xrow.xc1.q) at=12n
meas tran q_zero_boost find v(xboost.xrow.xc1.q) at=12n
meas tran ceiling_long0u5 find v(xlong0u5.xrow.xc0.q) at=12n
meas tran ceiling_long1u find v(xlong1u.xrow.xc0.q) at=12n
meas tran ceiling_long2u find v(xlong2u.xrow.xc0.q) at=12n
meas tran ceiling_long5u find v(xlong5u.xrow.xc0.q) at=12n
meas tran ceiling_long10u find v(xlong10u.xrow.xc0.q) at=12n

* read bump against the PR/NR trip point
meas tran trip_read find v(xtrip_read.q) at=12n
meas tran bump max v(xread.qb) from=1n to=12n
meas tran q_read min v(xread.q) from=1n to=12n

* row writes, from WWL at half VDD
meas tran t_wwl when v(wwl_one)=$&half rise=1
meas tran t_one when v(xone.xrow.xc0.q)=$&high rise=1
meas tran t_zero when v(xzero.xrow.xc0.q)=$&low fall=last
meas tran t_flip when v(xflip.xrow.xc1.q)=$&low fall=last
meas tran t_flip_last when v(xflip.xrow.xc15.q)=$&low fall=last
meas tran vt_one min v(xone.xrow.vt) from=2n to=9n
meas tran vt_zero min v(xzero.xrow.vt) from=2n to=9n
meas tran vt_flip min v(xflip.xrow.vt) from=2n to=9n
meas tran q_zero_one max v(xone.xrow.xc1.q) from=4n to=9n
meas tran q_zero_zero max v(xzero.xrow.xc0.q) from=4n to=9n
meas tran q_zero_flip max v(xflip.xrow.xc1.q) from=4n to=9n
meas tran q_one_flip min v(xflip.xrow.xc0.q) from=2n to=20n

* end of the write: VT reset after TAIL rises, zeros as WWL falls
meas tran t_tail when v(tail_one)=$&half rise=1 td=5n
meas tran t_vt_low when v(xzero.xrow.vt)=$&low fall=last
meas tran t_wwl_fall when v(wwl_one)=$&high fall=1
meas tran q_zero_fall find v(xzero.xrow.xc0.q) when v(wwl_one)=$&high fall=1
meas tran q_zero_after find v(xzero.xrow.xc0.q) at=20n
meas tran q_one_after find v(xone.xrow.xc0.q) at=20n

* hold
meas tran h85_low_zero find v(xhold85_low_zero.xcell.q) at=30n
meas tran h85_low_one find v(xhold85_low_one.xcell.q) at=30n
meas tran h85_high_zero find v(xhold85_high_zero.xcell.q) at=30n
meas tran h85_high_one find v(xhold85_high_one.xcell.q) at=30n
meas tran h70_low_zero find v(xhold70_low_zero.xcell.q) at=30n
meas tran h70_low_one find v(xhold70_low_one.xcell.q) at=30n
meas tran h70_high_zero find v(xhold70_high_zero.xcell.q) at=30n
meas tran h70_high_one find v(xhold70_high_one.xcell.q) at=30n

* leakage, settled
meas tran i_zero avg i(vleak_zero) from=20n to=30n
meas tran i_one avg i(vleak_one) from=20n to=30n
meas tran i_long_zero0u5 avg i(vlong_zero0u5) from=20n to=30n
meas tran i_long_one0u5 avg i(vlong_one0u5) from=20n to=30n
meas tran i_long_zero1u avg i(vlong_zero1u) from=20n to=30n
meas tran i_long_one1u avg i(vlong_one1u) from=20n to=30n
meas tran i_long_zero2u avg i(vlong_zero2u) from=20n to=30n
meas tran i_long_one2u avg i(vlong_one2u) from=20n to=30n
meas tran i_long_zero5u avg i(vlong_zero5u) from=20n to=30n
meas tran i_long_one5u avg i(vlong_one5u) from=20n to=30n
meas tran i_long_zero10u avg i(vlong_zero10u) from=20n to=30n
meas tran i_long_one10u avg i(vlong_one10u) from=20n to=30n

* figures
let mv = 1000
let ns = 1e9
let na = 1e9
let value = trip_write * mv
echo "trip_mv = $&value"
let value = ceiling_plain * mv
echo "ceiling_vdd_mv = $&value"
let value = ceiling_boost * mv
echo "ceiling_boost_mv = $&value"
let value = (ceiling_plain - trip_write) * mv
echo "margin_vdd_mv = $&value"
let value = (ceiling_boost - trip_write) * mv
echo "margin_boost_mv = $&value"
let value = vt_plain * mv
echo "vt_vdd_mv = $&value"
let value = vt_boost * mv
echo "vt_boost_mv = $&value"
let value = q_zero_plain * mv
echo "q_zero_vdd_mv = $&value"
let value = q_zero_boost * mv
echo "q_zero_boost_mv = $&value"
let value = (ceiling_long0u5 - trip_write) * mv
echo "long_nr_0u5_margin_mv = $&value"
let value = (ceiling_long1u - trip_write) * mv
echo "long_nr_1u_margin_mv = $&value"
let value = (ceiling_long2u - trip_write) * mv
echo "long_nr_2u_margin_mv = $&value"
let value = (ceiling_long5u - trip_write) * mv
echo "long_nr_5u_margin_mv = $&value"
let value = (ceiling_long10u - trip_write) * mv
echo "long_nr_10u_margin_mv = $&value"

let value = trip_read * mv
echo "read_trip_mv = $&value"
let value = bump * mv
echo "read_bump_mv = $&value"
let value = (trip_read - bump) * mv
echo "read_margin_mv = $&value"
let value = q_read * mv
echo "read_q_min_mv = $&value"

let value = (t_one - t_wwl) * ns
echo "t_write_one_ns = $&value"
let value = (t_zero - t_wwl) * ns
echo "t_write_zero_ns = $&value"
let value = (t_flip - t_wwl) * ns
echo "t_write_flip_ns = $&value"
let value = (t_flip_last - t_wwl) * ns
echo "t_write_flip_last_ns = $&value"
let value = vt_one * mv
echo "vt_lone_one_mv = $&value"
let value = vt_zero * mv
echo "vt_lone_zero_mv = $&value"
let value = vt_flip * mv
echo "vt_flip_mv = $&value"
let value = q_zero_one * mv
echo "q_zero_lone_one_mv = $&value"
let value = q_zero_zero * mv
echo "q_zero_lone_zero_mv = $&value"
let value = q_zero_flip * mv
echo "q_zero_flip_mv = $&value"
let value = q_one_flip * mv
echo "q_one_flip_min_mv = $&value"
let value = (t_vt_low - t_tail) * 1e12
echo "t_vt_reset_ps = $&value"
let value = (t_wwl_fall - t_tail) * ns
echo "t_tail_to_wwl_ns = $&value"
let value = q_zero_fall * mv
echo "q_zero_wwl_fall_mv = $&value"
let value = q_zero_after * mv
echo "q_zero_after_mv = $&value"
let value = q_one_after * mv
echo "q_one_after_mv = $&value"

* a 1 must stay above half its rail and a 0 below it
let errors = 0
if h85_low_zero > 0.425
  let errors = errors + 1
end
if h85_high_zero > 0.425
  let errors = errors + 1
end
if h85_low_one < 0.425
  let errors = errors + 1
end
if h85_high_one < 0.425
  let errors = errors + 1
end
echo "hold_0v85_errors = $&errors"
let errors = 0
if h70_low_zero > 0.35
  let errors = errors + 1
end
if h70_high_zero > 0.35
  let errors = errors + 1
end
if h70_low_one < 0.35
  let errors = errors + 1
end
if h70_high_one < 0.35
  let errors = errors + 1
end
echo "hold_0v7_errors = $&errors"
let worst = h70_low_zero
if h70_high_zero > worst
  let worst = h70_high_zero
end
let value = worst * mv
echo "hold_0v7_zero_mv = $&value"
let worst = h70_low_one
if h70_high_one < worst
  let worst = h70_high_one
end
let value = worst * mv
echo "hold_0v7_one_mv = $&value"

let value = i_zero * na
echo "leak_zero_na = $&value"
let value = i_one * na
echo "leak_one_na = $&value"
let value = 256 * i_zero * na
echo "leak_array_zero_na = $&value"
let value = 256 * i_one * na
echo "leak_array_one_na = $&value"
let value = i_long_zero0u5 * na
echo "long_nr_0u5_leak_zero_na = $&value"
let value = i_long_one0u5 * na
echo "long_nr_0u5_leak_one_na = $&value"
let value = i_long_zero1u * na
echo "long_nr_1u_leak_zero_na = $&value"
let value = i_long_one1u * na
echo "long_nr_1u_leak_one_na = $&value"
let value = i_long_zero2u * na
echo "long_nr_2u_leak_zero_na = $&value"
let value = i_long_one2u * na
echo "long_nr_2u_leak_one_na = $&value"
let value = i_long_zero5u * na
echo "long_nr_5u_leak_zero_na = $&value"
let value = i_long_one5u * na
echo "long_nr_5u_leak_one_na = $&value"
let value = i_long_zero10u * na
echo "long_nr_10u_leak_zero_na = $&value"
let value = i_long_one10u * na
echo "long_nr_10u_leak_one_na = $&value"
.endc
.end
