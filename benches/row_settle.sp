* row_settle: inputs at T_ARR settling through the predecoder before the access opens
* The circuit and cycles of row_periph, run to just past the access of cycle 2, where every address bit
* has moved once in each direction. The settle margin needs nothing later, and this run is half as long.

.include row_periph_circuit.sp

.save v(clk) v(a0) v(a1) v(a2) v(a3) v(accw)
+ v(xdec.pa1) v(xdec.pa2) v(xdec.pb1) v(xdec.pb2)
* Steps of 20 ps as in row_periph. The access of cycle 2 opens 2.8 ns after its clock at ss_cold and
* at most 3.25 ns after it at the crossings, so the run ends 6 ns after that clock.
.tran 20p 48n 0 20p

* clock edges and accesses of the two writes
.meas tran clk_rise0 when v(clk)={vdd*0.5} rise=1
.meas tran clk_rise2 when v(clk)={vdd*0.5} rise=3
.meas tran accw_rise0 when v(accw)={vdd*0.5} rise=1
.meas tran accw_rise2 when v(accw)={vdd*0.5} rise=2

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

.control
set num_threads=1
run
rusage time traniter tranpoints accept rejected
quit
.endc
