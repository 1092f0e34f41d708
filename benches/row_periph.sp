* trial
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/kt_row.spice
vdd vdd 0 {vdd}
vin sin 0 pwl(0 0 1n 0 1.1n {vdd})
xb a sin vdd 0 sg13g2_buf_2
.tran 10p 3n
.meas tran t50 when v(a)={vdd*0.5} rise=1
.meas tran t_ns param='t50*1e9'
