* row_periph: phase generator and row decoder on real rows
* The inputs' settling before the access opens is measured by row_settle.sp on the same circuit.

.include row_periph_circuit.sp

.save v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(accr) v(accw) v(assist)
+ v(vdd) v(pchb) v(lat) v(wen) v(wlrep) v(wbl0) v(wbl1) v(vwl)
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
.meas tran vwl_min_boost_v min v(vwl) from=6n to=11n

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
let forward = (v(vdd)[0] - vecmin(v(vwl))) * 1000
echo "vwl_forward_mv = $&forward"
quit
.endc
