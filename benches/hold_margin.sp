koktail hold margin: N-curve of one cell at the retention supply

* supplies and idle access lines
* VDDA sits at vret while the periphery keeps VDD, so WBL and RL idle at VDD and
* the tail holds VT at VSS, as in the retention hold.
vvdda vdda 0 {vret}
vwbl wbl 0 {vdd}
vrl rl 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vvt vt 0 0

xcell wbl rl wwl rwl vt vdda 0 kt_bitcell

* N-curve
* A source on Q is swept over the whole range and its current is read. The hold is
* static when the current crosses zero three times: the stored 0, the metastable
* point and the stored 1. Leakage from WBL lifts Q above both rails, hence the
* sweep beyond 0 and vret.
vq xcell.q 0 0
.dc vq -0.05 {vdd+0.05} 0.5m

.meas dc v_zero when i(vq)=0 cross=1
.meas dc v_meta when i(vq)=0 cross=2
.meas dc v_one when i(vq)=0 cross=3
.meas dc margin_zero_mv param='(v_meta-v_zero)*1e3'
.meas dc margin_one_mv param='(v_one-v_meta)*1e3'
.meas dc hold_margin_mv param='min(margin_zero_mv,margin_one_mv)'

.control
set num_threads=1
run
quit
.endc
.end
