* row_periph: phase generator and row decoder on real rows

.include ../cells/kt_row_wired.spice
.include ../cells/kt_rowdec.spice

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
+ wlrep vdd 0 kt_rowdec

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
xwpchb pchb 0 cparasitic c=10f
xwlat lat 0 cparasitic c=10f
xwwen wen 0 cparasitic c=10f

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

.save v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(accr) v(accw) v(assist)
+ v(vdd) v(pchb) v(lat) v(wen) v(wlrep) v(wbl0) v(wbl1) v(xdec.vwl)
+ v(xdec.pa1) v(xdec.pa2) v(xdec.pb1) v(xdec.pb2)
+ v(xdec.pa0) v(xdec.pa3) v(xdec.pb0) v(xdec.pb3)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(xphase.cer) v(tail5) v(tail10) v(tail4) v(xrow5.vt) v(xrow10.vt)
+ v(xrow5.xc0.q) v(xrow5.xc1.q) v(xrow10.xc0.q) v(xrow10.xc1.q)
* Steps of 20 ps keep every edge within 5 ps of a run at 10 ps, at 0.57 times its cost. At 40 ps the
* phase generator's edges came 10 ps late (ss_cold).
.tran 20p 96n 0 20p

* clock edges
.meas tran clk_rise0 when v(clk)={vdd*0.5} rise=1
.meas tran clk_rise1 when v(clk)={vdd*0.5} rise=2
.meas tran clk_rise2 when v(clk)={vdd*0.5} rise=3
.meas tran clk_rise3 when v(clk)={vdd*0.5} rise=4

* access opening and closing
.meas tran accw_rise0 when v(accw)={vdd*0.5} rise=1
.meas tran accw_rise2 when v(accw)={vdd*0.5} rise=2
.meas tran accr_rise1 when v(accr)={vdd*0.5} rise=1
.meas tran accw_fall0 when v(accw)={vdd*0.5} fall=1
.meas tran assist_rise0 when v(assist)={vdd*0.5} rise=1
.meas tran assist_fall0 when v(assist)={vdd*0.5} fall=1
.meas tran t_accw_ns param='(accw_rise0-clk_rise0)*1e9'
.meas tran t_accr_ns param='(accr_rise1-clk_rise1)*1e9'
.meas tran t_assist_accw_ns param='(accw_fall0-assist_fall0)*1e9'

* inputs and predecode: 10 to 5 in cycle 0, 5 to 10 in cycle 2
.meas tran a0_in0 when v(a0)={vdd*0.5} rise=1
.meas tran a1_in0 when v(a1)={vdd*0.5} fall=1
.meas tran a2_in0 when v(a2)={vdd*0.5} rise=1
.meas tran a3_in0 when v(a3)={vdd*0.5} fall=1
.meas tran a0_in2 when v(a0)={vdd*0.5} fall=1
.meas tran a1_in2 when v(a1)={vdd*0.5} rise=1
.meas tran a2_in2 when v(a2)={vdd*0.5} fall=1
.meas tran a3_in2 when v(a3)={vdd*0.5} rise=1
.meas tran pa1_up0 when v(xdec.pa1)={vdd*0.9} rise=1
.meas tran pa2_down0 when v(xdec.pa2)={vdd*0.1} fall=1
.meas tran pb1_up0 when v(xdec.pb1)={vdd*0.9} rise=1
.meas tran pb2_down0 when v(xdec.pb2)={vdd*0.1} fall=1
.meas tran pa2_up2 when v(xdec.pa2)={vdd*0.9} rise=1
.meas tran pa1_down2 when v(xdec.pa1)={vdd*0.1} fall=1
.meas tran pb2_up2 when v(xdec.pb2)={vdd*0.9} rise=1
.meas tran pb1_down2 when v(xdec.pb1)={vdd*0.1} fall=1
.meas tran input0 param='max(max(a0_in0,a1_in0),max(a2_in0,a3_in0))'
.meas tran input2 param='max(max(a0_in2,a1_in2),max(a2_in2,a3_in2))'
.meas tran settled0 param='max(max(pa1_up0,pa2_down0),max(pb1_up0,pb2_down0))'
.meas tran settled2 param='max(max(pa2_up2,pa1_down2),max(pb2_up2,pb1_down2))'
.meas tran t_input_ns param='max(input0-clk_rise0,input2-clk_rise2)*1e9'
.meas tran t_predec_ns param='max(settled0-input0,settled2-input2)*1e9'
.meas tran t_margin_ns param='min(accw_rise0-settled0,accw_rise2-settled2)*1e9'

* cycle type inside kt_phase, write to read in cycle 1
.meas tran cer_up1 when v(xphase.cer)={vdd*0.9} rise=1
.meas tran t_margin_we_ns param='(accr_rise1-cer_up1)*1e9'

* write wordline, row 5 in cycle 0
.meas tran wwl_up10 when v(wwl5)={vdd*0.1} rise=1
.meas tran wwl_up50 when v(wwl5)={vdd*0.5} rise=1
.meas tran wwl_up90 when v(wwl5)={vdd*0.9} rise=1
.meas tran t_wwl_rise_ns param='(wwl_up90-wwl_up10)*1e9'
.meas tran t_wwl50_ns param='(wwl_up50-clk_rise0)*1e9'
.meas tran wwl_peak_v max v(wwl5) from=2n to=22n
.meas tran vwl_min_boost_v min v(xdec.vwl) from=6n to=11n

* read wordline, row 5 in cycle 1
.meas tran rwl_up10 when v(rwl5)={vdd*0.1} rise=1
.meas tran rwl_up50 when v(rwl5)={vdd*0.5} rise=1
.meas tran rwl_up90 when v(rwl5)={vdd*0.9} rise=1
.meas tran t_rwl_rise_ns param='(rwl_up90-rwl_up10)*1e9'
.meas tran t_rwl50_ns param='(rwl_up50-clk_rise1)*1e9'

* end of write: TAIL back above 90% before WWL drops below 90%
.meas tran tail_up0 when v(tail5)={vdd*0.9} rise=1
.meas tran wwl_down0 when v(wwl5)={vdd*0.9} fall=1
.meas tran tail_up2 when v(tail10)={vdd*0.9} rise=1
.meas tran wwl_down2 when v(wwl10)={vdd*0.9} fall=1
.meas tran t_tail_wwl_ns param='min(wwl_down0-tail_up0,wwl_down2-tail_up2)*1e9'
.meas tran vt_low0 when v(xrow5.vt)=0.05 fall=1
.meas tran t_vt_wwl_ns param='(wwl_down0-vt_low0)*1e9'

* replica wordline, precharge, latch and write enable
.meas tran wlrep_down0 when v(wlrep)={vdd*0.5} fall=1
.meas tran wlrep_down1 when v(wlrep)={vdd*0.5} fall=2
.meas tran pchb_up0 when v(pchb)={vdd*0.5} rise=1
.meas tran pchb_down0 when v(pchb)={vdd*0.5} fall=1
.meas tran pchb_up1 when v(pchb)={vdd*0.5} rise=2
.meas tran pchb_down1 when v(pchb)={vdd*0.5} fall=2
.meas tran t_pchb_rise_ns param='(pchb_up0-clk_rise0)*1e9'
.meas tran t_pchb_wl_ns param='min(wwl_up10-pchb_up0,rwl_up10-pchb_up1)*1e9'
.meas tran wwl_off0 when v(wwl5)={vdd*0.1} fall=1
.meas tran rwl_off1 when v(rwl5)={vdd*0.1} fall=1
.meas tran wlrep_off0 when v(wlrep)={vdd*0.1} fall=1
.meas tran wlrep_off1 when v(wlrep)={vdd*0.1} fall=2
.meas tran t_replica_ns param='min(wlrep_off0-wwl_off0,wlrep_off1-rwl_off1)*1e9'
.meas tran t_wlrep_pchb_ns param='min(pchb_down0-wlrep_down0,pchb_down1-wlrep_down1)*1e9'
.meas tran t_wloff_pchb_ns param='min(pchb_down0-wwl_off0,pchb_down1-rwl_off1)*1e9'
.meas tran lat_up1 when v(lat)={vdd*0.5} rise=1
.meas tran lat_down1 when v(lat)={vdd*0.5} fall=1
.meas tran t_lat_rise_ns param='(lat_up1-clk_rise1)*1e9'
.meas tran t_wlrep_lat_ns param='(lat_down1-wlrep_down1)*1e9'
.meas tran t_lat_pchb_ns param='(pchb_down1-lat_down1)*1e9'
.meas tran t_wloff_lat_ns param='(lat_down1-rwl_off1)*1e9'
.meas tran lat_write_v max v(lat) from=2n to=22n
.meas tran we_in0 when v(we)={vdd*0.5} rise=1
.meas tran wen_up0 when v(wen)={vdd*0.5} rise=1
.meas tran wen_down0 when v(wen)={vdd*0.5} fall=1
.meas tran wbl_down0 when v(wbl1)={vdd*0.1} fall=1
.meas tran t_wen_rise_ns param='(wen_up0-we_in0)*1e9'
.meas tran t_wbl_wwl_ns param='(wwl_up10-wbl_down0)*1e9'
.meas tran t_wlrep_wen_ns param='(wen_down0-wlrep_down0)*1e9'
.meas tran t_wloff_wen_ns param='(wen_down0-wwl_off0)*1e9'
.meas tran wen_stale_up1 when v(wen)={vdd*0.5} rise=2
.meas tran wen_stale_down1 when v(wen)={vdd*0.5} fall=2
.meas tran t_wen_stale_ns param='(wen_stale_down1-wen_stale_up1)*1e9'

* cells written, and the single 1 of 0x0001 at 90% of its swing
.meas tran bit0_up90 when v(xrow5.xc0.q)={vdd*0.9} rise=1
.meas tran t_write_ns param='(bit0_up90-wwl_up50)*1e9'
.meas tran row5_bit0_v find v(xrow5.xc0.q) at=22n
.meas tran row5_bit1_v find v(xrow5.xc1.q) at=22n
.meas tran row10_bit0_v find v(xrow10.xc0.q) at=62n
.meas tran row10_bit1_v find v(xrow10.xc1.q) at=62n

* idle with the clock low
.meas tran idle_pchb_v find v(pchb) at=95n
.meas tran idle_lat_v find v(lat) at=95n
.meas tran idle_wen_v find v(wen) at=95n
.meas tran idle_tail_v find v(tail5) at=95n
.meas tran idle_wwl_v find v(wwl10) at=95n

.control
set num_threads=1
run
rusage time traniter tranpoints accept rejected

* largest level on a wordline while its row is not selected
let row5 = time gt 40e-9
let row10 = time lt 40e-9
let wwl_glitch = vecmax(v(wwl5) * row5)
let rwl_glitch = vecmax(v(rwl5) * row5)
if vecmax(v(wwl10) * row10) gt wwl_glitch
  let wwl_glitch = vecmax(v(wwl10) * row10)
end
if vecmax(v(rwl10) * row10) gt rwl_glitch
  let rwl_glitch = vecmax(v(rwl10) * row10)
end
foreach r 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  if vecmax(v(wwl$r)) gt wwl_glitch
    let wwl_glitch = vecmax(v(wwl$r))
  end
  if vecmax(v(rwl$r)) gt rwl_glitch
    let rwl_glitch = vecmax(v(rwl$r))
  end
end
echo "glitch_wwl_v = $&wwl_glitch"
echo "glitch_rwl_v = $&rwl_glitch"

* the same during the boost of cycle 0
let boost = (time gt 6e-9) * (time lt 11e-9)
let boost_glitch = vecmax(v(wwl10) * boost)
foreach r 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  if vecmax(v(wwl$r) * boost) gt boost_glitch
    let boost_glitch = vecmax(v(wwl$r) * boost)
  end
end
echo "glitch_wwl_boost_v = $&boost_glitch"

* boost node below VDD forward-biases the source of its switch
let forward = (v(vdd)[0] - vecmin(v(xdec.vwl))) * 1000
echo "vwl_forward_mv = $&forward"
quit
.endc
