koktail column periphery: one column of 16 cells with precharge, keeper, sense, latch and write driver

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* cycles of 20 ns: read row 1 (0), read row 0 (1), write 0 to row 0, read it,
* write 1 to row 0, read it
vclk clks 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
vpchb pchbs 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 10.6n 20n)
vlat lats 0 pwl(0 0 1.4n 0 1.5n {vdd} 10.7n {vdd} 10.8n 0
+ 21.4n 0 21.5n {vdd} 30.7n {vdd} 30.8n 0
+ 61.4n 0 61.5n {vdd} 70.7n {vdd} 70.8n 0
+ 101.4n 0 101.5n {vdd} 110.7n {vdd} 110.8n 0)
vrwl1 rwl1s 0 pwl(0 0 1.4n 0 1.5n {vdd} 10.3n {vdd} 10.4n 0)
vrwl0 rwl0s 0 pwl(0 0 21.4n 0 21.5n {vdd} 30.3n {vdd} 30.4n 0
+ 61.4n 0 61.5n {vdd} 70.3n {vdd} 70.4n 0
+ 101.4n 0 101.5n {vdd} 110.3n {vdd} 110.4n 0)
vwen wens 0 pwl(0 0 40.65n 0 40.75n {vdd} 50.9n {vdd} 51n 0
+ 80.65n 0 80.75n {vdd} 90.9n {vdd} 91n 0)
vdin dins 0 pwl(0 {vdd} 40.45n {vdd} 40.55n 0 80.45n 0 80.55n {vdd})
vtail tails 0 pwl(0 {vdd} 41.75n {vdd} 41.85n 0 50.1n 0 50.2n {vdd}
+ 81.75n {vdd} 81.85n 0 90.1n 0 90.2n {vdd})
* The boosted write wordline is a source at 1.2 VDD behind a resistor, which
* stays below 1.6 V at ff_hot.
vwwl0 wwl0s 0 pwl(0 0 41.45n 0 41.55n {1.2*vdd} 50.35n {1.2*vdd} 50.45n 0
+ 81.45n 0 81.55n {1.2*vdd} 90.35n {1.2*vdd} 90.45n 0)

* drivers
xbclk clk clks vdd 0 sg13g2_buf_2
xbpchb pchb pchbs vdd 0 sg13g2_buf_2
xblat lat lats vdd 0 sg13g2_buf_2
xbwen wen wens vdd 0 sg13g2_buf_2
xbdin din dins vdd 0 sg13g2_buf_2
xbrwl0 rwl0 rwl0s vdd 0 sg13g2_buf_2
xbrwl1 rwl1 rwl1s vdd 0 sg13g2_buf_2
xbtail tail0 tails vdd 0 sg13g2_buf_2
rwwl0 wwl0s wwl0 1k

* column under test
xpre rl pchb so vdd kt_precharge
xsense rl lat so dout vdd 0 kt_sense
xwdrv din wen wbl vdd 0 kt_wdrv
xwrl rl 0 cparasitic c=6f
xwwbl wbl 0 cparasitic c=6f

* one cell from each row, rows 2 to 15 idle and holding 1
xc0 wbl rl wwl0 rwl0 vt0 vdda 0 kt_bitcell
xc1 wbl rl 0 rwl1 0 vdda 0 kt_bitcell
xc2 wbl rl 0 0 0 vdda 0 kt_bitcell
xc3 wbl rl 0 0 0 vdda 0 kt_bitcell
xc4 wbl rl 0 0 0 vdda 0 kt_bitcell
xc5 wbl rl 0 0 0 vdda 0 kt_bitcell
xc6 wbl rl 0 0 0 vdda 0 kt_bitcell
xc7 wbl rl 0 0 0 vdda 0 kt_bitcell
xc8 wbl rl 0 0 0 vdda 0 kt_bitcell
xc9 wbl rl 0 0 0 vdda 0 kt_bitcell
xc10 wbl rl 0 0 0 vdda 0 kt_bitcell
xc11 wbl rl 0 0 0 vdda 0 kt_bitcell
xc12 wbl rl 0 0 0 vdda 0 kt_bitcell
xc13 wbl rl 0 0 0 vdda 0 kt_bitcell
xc14 wbl rl 0 0 0 vdda 0 kt_bitcell
xc15 wbl rl 0 0 0 vdda 0 kt_bitcell

* row 0 tail, wordline loads
xmt vt0 tail0 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
xml vt0 tail0 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=6 m=1
xwvt0 vt0 0 cparasitic c=9f
xwtail0 tail0 0 cparasitic c=1f
xwwwl0 wwl0 0 cparasitic c=9f
xwrwl0 rwl0 0 cparasitic c=9f
xwrwl1 rwl1 0 cparasitic c=9f

* DOUT consumer
xff dq clk dout vdd vdd 0 sg13g2_dfrbpq_1
xwdout dout 0 cparasitic c=8f

* The other fifteen columns load PCHB, LAT and WEN by about the input
* capacitance that this deck measures below.
xfpchb pchb 0 cparasitic c=7f
xflat lat 0 cparasitic c=18f
xfwen wen 0 cparasitic c=14f

* sense trip point, RL ramped slowly down
vrlt rlt 0 pwl(0 {vdd} 2n {vdd} 118n 0)
xsenset rlt 0 sot dott vdd 0 kt_sense
xpret rlt vdd sot vdd kt_precharge
xwdott dott 0 cparasitic c=10f

* input capacitance, charge drawn by a step at 5 ns
vcwen cwens 0 pwl(0 0 5n 0 5.1n {vdd})
rcwen cwens cwen 100
xcwen 0 cwen cwbl1 vdd 0 kt_wdrv
xwcwbl1 cwbl1 0 cparasitic c=15f
vcdin cdins 0 pwl(0 0 5n 0 5.1n {vdd})
rcdin cdins cdin 100
xcdin cdin vdd cwbl2 vdd 0 kt_wdrv
xwcwbl2 cwbl2 0 cparasitic c=15f
vcpchb cpchbs 0 pwl(0 0 5n 0 5.1n {vdd})
rcpchb cpchbs cpchb 100
xcpchb crl cpchb cso vdd kt_precharge
xcsense crl 0 cso cdout vdd 0 kt_sense
xwcrl crl 0 cparasitic c=15f
vclat clats 0 pwl(0 0 5n 0 5.1n {vdd})
rclat clats clat 100
xclat vdd clat cso2 cdout2 vdd 0 kt_sense
xwcdout2 cdout2 0 cparasitic c=10f

* write driver holding 0 against 50 uA from a lifted tail
iinj 0 wbli 50u
xinj 0 vdd wbli vdd 0 kt_wdrv
xwwbli wbli 0 cparasitic c=15f

.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(rl)={vdd} v(so)=0 v(dout)={vdd} v(xsense.doutb)=0

.control
save v(vdd) v(rl) v(so) v(dout) v(dq) v(rwl0) v(rwl1) v(pchb) v(lat) v(wen) v(wbl) v(wwl0) v(tail0) v(vt0)
save v(rlt) v(sot) v(wbli) i(vcwen) i(vcdin) i(vcpchb) i(vclat)
tran 20p 122n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let v95 = 0.95*vsup
let v05 = 0.05*vsup

* read 0 against fifteen leaking cells
meas tran rl0_min min v(rl) from=1.5n to=10.4n
meas tran dout0 find v(dout) at=19n

* read 1, then precharge from a full discharge
meas tran t_read trig v(rwl0) val=$&half rise=1 targ v(dout) val=$&half rise=1 td=20n
meas tran rl1_low find v(rl) at=30.4n
meas tran t_pch trig v(pchb) val=$&half fall=1 td=30n targ v(rl) val=$&v95 rise=1 td=30n

* write 0, DOUT held
meas tran dout_write_min min v(dout) from=40n to=60n
meas tran t_wbl trig v(wen) val=$&half rise=1 targ v(wbl) val=$&v05 fall=1 td=40n
meas tran wbl0_max max v(wbl) from=42n to=50.4n

* read of the written 0, from LAT with DOUT at 1 before
meas tran t_read0 trig v(lat) val=$&half rise=1 td=60n targ v(dout) val=$&half fall=1 td=60n

* write 1, read back
meas tran wbl1_min min v(wbl) from=80.9n to=90.4n
meas tran t_read_after_write trig v(rwl0) val=$&half rise=1 td=100n targ v(dout) val=$&half rise=1 td=100n

* DOUT as sampled by the flop
meas tran s1 find v(dq) at=21n
meas tran s2 find v(dq) at=41n
meas tran s3 find v(dq) at=61n
meas tran s4 find v(dq) at=81n
meas tran s5 find v(dq) at=101n
meas tran s6 find v(dq) at=121n

* trip point, injected current, input charge
meas tran trip find v(rlt) when v(sot)=$&half rise=1
meas tran wbl_inj find v(wbli) at=20n
meas tran q_wen integ i(vcwen) from=4n to=8n
meas tran q_din integ i(vcdin) from=4n to=8n
meas tran q_pchb integ i(vcpchb) from=4n to=8n
meas tran q_lat integ i(vclat) from=4n to=8n

let errors = (s1 gt half) + (s2 lt half) + (s3 lt half) + (s4 gt half) + (s5 gt half) + (s6 lt half)
let t_read_ns = t_read*1e9
let t_read0_ns = t_read0*1e9
let t_read_after_write_ns = t_read_after_write*1e9
let t_precharge_ns = t_pch*1e9
let t_wbl_ns = t_wbl*1e9
let margin_mv = (rl0_min - trip)*1e3
let wbl_write0_mv = wbl0_max*1e3
let wbl_50ua_mv = wbl_inj*1e3
let c_wen_ff = -q_wen/vsup*1e15
let c_din_ff = -q_din/vsup*1e15
let c_pchb_ff = -q_pchb/vsup*1e15
let c_lat_ff = -q_lat/vsup*1e15
echo t_read_ns = $&t_read_ns
echo t_read0_ns = $&t_read0_ns
echo rl_read0_min_v = $&rl0_min
echo trip_v = $&trip
echo margin_mv = $&margin_mv
echo dout_read0_v = $&dout0
echo rl_read1_end_v = $&rl1_low
echo t_precharge_ns = $&t_precharge_ns
echo dout_write_min_v = $&dout_write_min
echo t_wbl_ns = $&t_wbl_ns
echo wbl_write0_mv = $&wbl_write0_mv
echo wbl_write1_min_v = $&wbl1_min
echo t_read_after_write_ns = $&t_read_after_write_ns
echo wbl_50ua_mv = $&wbl_50ua_mv
echo c_wen_ff = $&c_wen_ff
echo c_din_ff = $&c_din_ff
echo c_pchb_ff = $&c_pchb_ff
echo c_lat_ff = $&c_lat_ff
echo errors = $&errors
.endc
