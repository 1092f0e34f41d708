* row_periph_circuit: the phase generator and row decoder on two real rows, for benches row_periph and row_settle
* The decks that include this file set the run's length and its measures.

.include ../cells/kt_row_wired.spice
.include ../netlist/kt_rowdec_wired.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* controller stand-in
* Sources with 100 ps edges drive kit buffers, and every input moves 1.2 ns
* after the clock. The cycles at 2, 22, 42, 62 and 82 ns write row 5 with 0x0001,
* read row 5, write row 10 with 0xAAAA (every address bit flips), read row 10
* and idle.
vclk sclk 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
vce sce 0 pwl(0 0 3.2n 0 3.3n {vdd} 83.2n {vdd} 83.3n 0)
vwe swe 0 pwl(0 0 3.2n 0 3.3n {vdd} 23.2n {vdd} 23.3n 0 43.2n 0 43.3n {vdd} 63.2n {vdd} 63.3n 0)
va0 sa0 0 pwl(0 0 3.2n 0 3.3n {vdd} 43.2n {vdd} 43.3n 0)
va1 sa1 0 pwl(0 {vdd} 3.2n {vdd} 3.3n 0 43.2n 0 43.3n {vdd})
va2 sa2 0 pwl(0 0 3.2n 0 3.3n {vdd} 43.2n {vdd} 43.3n 0)
va3 sa3 0 pwl(0 {vdd} 3.2n {vdd} 3.3n 0 43.2n 0 43.3n {vdd})
vdfirst sdfirst 0 pwl(0 0 3.2n 0 3.3n {vdd} 43.2n {vdd} 43.3n 0)
vdodd sdodd 0 pwl(0 0 43.2n 0 43.3n {vdd})
vdeven sdeven 0 0
xbclk clk sclk vdd 0 sg13g2_buf_2
xbce ce sce vdd 0 sg13g2_buf_2
xbwe we swe vdd 0 sg13g2_buf_2
xba0 a0 sa0 vdd 0 sg13g2_buf_2
xba1 a1 sa1 vdd 0 sg13g2_buf_2
xba2 a2 sa2 vdd 0 sg13g2_buf_2
xba3 a3 sa3 vdd 0 sg13g2_buf_2
xbdfirst dfirst sdfirst vdd 0 sg13g2_buf_2
xbdodd dodd sdodd vdd 0 sg13g2_buf_2
xbdeven deven sdeven vdd 0 sg13g2_buf_2

* blocks under test
xphase clk ce we wlrep accr accw assist pchb lat wen vdd 0 kt_phase
xdec a0 a1 a2 a3 accr accw assist
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15
+ wlrep vwl vdd 0 kt_rowdec_wired

* real rows
xrow5
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15
+ wwl5 rwl5 tail5 vdd vdda 0 kt_row_wired
xrow10
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15
+ wwl10 rwl10 tail10 vdd vdda 0 kt_row_wired

* other rows: gate loads of 16 NW, 16 NRD, MT and ML, with the row wires
* One 16-finger device stands for the 16 cell gates of each kind.
.subckt row_load WWL RWL TAIL VDD VSS
xnw VSS WWL VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=16 m=1
xnrd VSS RWL VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 m=1
xmt VSS TAIL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
xml VDD TAIL VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=6 m=1
xwwwl WWL VSS cparasitic c=21f
xwrwl RWL VSS cparasitic c=19f
xwtail TAIL VSS cparasitic c=1f
.ends row_load
xload0 wwl0 rwl0 tail0 vdd 0 row_load
xload1 wwl1 rwl1 tail1 vdd 0 row_load
xload2 wwl2 rwl2 tail2 vdd 0 row_load
xload3 wwl3 rwl3 tail3 vdd 0 row_load
xload4 wwl4 rwl4 tail4 vdd 0 row_load
xload6 wwl6 rwl6 tail6 vdd 0 row_load
xload7 wwl7 rwl7 tail7 vdd 0 row_load
xload8 wwl8 rwl8 tail8 vdd 0 row_load
xload9 wwl9 rwl9 tail9 vdd 0 row_load
xload11 wwl11 rwl11 tail11 vdd 0 row_load
xload12 wwl12 rwl12 tail12 vdd 0 row_load
xload13 wwl13 rwl13 tail13 vdd 0 row_load
xload14 wwl14 rwl14 tail14 vdd 0 row_load
xload15 wwl15 rwl15 tail15 vdd 0 row_load

* column stand-ins
* Each column block is one inverter of 1 um on PCHB, LAT and WEN. The WEN
* inverter feeds an or2 that puts DIN on WBL while WEN is high and holds WBL
* high otherwise. Read lines are held up by 20 kOhm.
.subckt col_gate IN OUT VDD VSS
xp OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn OUT IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends col_gate
.subckt column DIN PCHB LAT WEN WBL RL VDD VSS
xpchb PCHB PCHBB VDD VSS col_gate
xlat LAT LATB VDD VSS col_gate
xwen WEN WENB VDD VSS col_gate
xwrite WBL DIN WENB VDD VSS sg13g2_or2_2
rkeep RL VDD 20k
xwwbl WBL VSS cparasitic c=12f
xwrl RL VSS cparasitic c=12f
.ends column
xcol0 dfirst pchb lat wen wbl0 rl0 vdd 0 column
xcol1 dodd pchb lat wen wbl1 rl1 vdd 0 column
xcol2 deven pchb lat wen wbl2 rl2 vdd 0 column
xcol3 dodd pchb lat wen wbl3 rl3 vdd 0 column
xcol4 deven pchb lat wen wbl4 rl4 vdd 0 column
xcol5 dodd pchb lat wen wbl5 rl5 vdd 0 column
xcol6 deven pchb lat wen wbl6 rl6 vdd 0 column
xcol7 dodd pchb lat wen wbl7 rl7 vdd 0 column
xcol8 deven pchb lat wen wbl8 rl8 vdd 0 column
xcol9 dodd pchb lat wen wbl9 rl9 vdd 0 column
xcol10 deven pchb lat wen wbl10 rl10 vdd 0 column
xcol11 dodd pchb lat wen wbl11 rl11 vdd 0 column
xcol12 deven pchb lat wen wbl12 rl12 vdd 0 column
xcol13 dodd pchb lat wen wbl13 rl13 vdd 0 column
xcol14 deven pchb lat wen wbl14 rl14 vdd 0 column
xcol15 dodd pchb lat wen wbl15 rl15 vdd 0 column
xwpchb pchb 0 cparasitic c=35f
xwlat lat 0 cparasitic c=44f
xwwen wen 0 cparasitic c=38f

* cell states: row 5 all 0, row 10 holds 0x5555
.ic v(xrow5.xc0.q)=0 v(xrow5.xc1.q)=0 v(xrow5.xc2.q)=0 v(xrow5.xc3.q)=0
+ v(xrow5.xc4.q)=0 v(xrow5.xc5.q)=0 v(xrow5.xc6.q)=0 v(xrow5.xc7.q)=0
+ v(xrow5.xc8.q)=0 v(xrow5.xc9.q)=0 v(xrow5.xc10.q)=0 v(xrow5.xc11.q)=0
+ v(xrow5.xc12.q)=0 v(xrow5.xc13.q)=0 v(xrow5.xc14.q)=0 v(xrow5.xc15.q)=0
.ic v(xrow5.xc0.qb)={vdd} v(xrow5.xc1.qb)={vdd} v(xrow5.xc2.qb)={vdd} v(xrow5.xc3.qb)={vdd}
+ v(xrow5.xc4.qb)={vdd} v(xrow5.xc5.qb)={vdd} v(xrow5.xc6.qb)={vdd} v(xrow5.xc7.qb)={vdd}
+ v(xrow5.xc8.qb)={vdd} v(xrow5.xc9.qb)={vdd} v(xrow5.xc10.qb)={vdd} v(xrow5.xc11.qb)={vdd}
+ v(xrow5.xc12.qb)={vdd} v(xrow5.xc13.qb)={vdd} v(xrow5.xc14.qb)={vdd} v(xrow5.xc15.qb)={vdd}
.ic v(xrow10.xc0.q)={vdd} v(xrow10.xc1.q)=0 v(xrow10.xc2.q)={vdd} v(xrow10.xc3.q)=0
+ v(xrow10.xc4.q)={vdd} v(xrow10.xc5.q)=0 v(xrow10.xc6.q)={vdd} v(xrow10.xc7.q)=0
+ v(xrow10.xc8.q)={vdd} v(xrow10.xc9.q)=0 v(xrow10.xc10.q)={vdd} v(xrow10.xc11.q)=0
+ v(xrow10.xc12.q)={vdd} v(xrow10.xc13.q)=0 v(xrow10.xc14.q)={vdd} v(xrow10.xc15.q)=0
.ic v(xrow10.xc0.qb)=0 v(xrow10.xc1.qb)={vdd} v(xrow10.xc2.qb)=0 v(xrow10.xc3.qb)={vdd}
+ v(xrow10.xc4.qb)=0 v(xrow10.xc5.qb)={vdd} v(xrow10.xc6.qb)=0 v(xrow10.xc7.qb)={vdd}
+ v(xrow10.xc8.qb)=0 v(xrow10.xc9.qb)={vdd} v(xrow10.xc10.qb)=0 v(xrow10.xc11.qb)={vdd}
+ v(xrow10.xc12.qb)=0 v(xrow10.xc13.qb)={vdd} v(xrow10.xc14.qb)=0 v(xrow10.xc15.qb)={vdd}
