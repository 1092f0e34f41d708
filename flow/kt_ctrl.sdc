# kt_ctrl constraints, 50 MHz

set period 20.0
set core_arrival 1.2

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# 5% on-chip variation, cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set user_inputs [get_ports {rst_n ce we a[*] din[*] test resume}]
set core_outputs [get_ports {core_ce core_we core_a[*] core_din[*]}]
set user_outputs [get_ports {paused done pass fail_addr[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $user_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {dout[*]}]
set_load 0.025 $core_outputs
set_load 0.010 $user_outputs

# user side
set_input_delay -clock clk -max 4.0 $user_inputs
set_input_delay -clock clk -min 0.0 $user_inputs
set_output_delay -clock clk -max 4.0 $user_outputs
set_output_delay -clock clk -min 0.0 $user_outputs

# DOUT is valid about 3.6 ns after CLK at the slowest corner, and it moves no
# earlier than the next access opens, which follows T_ARR.
set_input_delay -clock clk -max 6.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min $core_arrival [get_ports {dout[*]}]

# The core takes CLK from the port, not from our clock tree, so it samples on
# the ideal edge. The delay has no -reference_pin and no latency credit, and our
# tree's latency counts against T_ARR.
set_output_delay -clock clk -max [expr {$period - $core_arrival}] $core_outputs
set_output_delay -clock clk -min 0.0 $core_outputs
