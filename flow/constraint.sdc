# Calibration logic constraints

set clk_period 73.75
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set inputs [get_ports {rst_n rdy hi c1 c2}]
set outputs [get_ports {cal act t1[*] t2[*] done sat}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# Asynchronous inputs
# RST_N, RDY, HI, C1 and C2 arrive at any phase of CLK and each enters through two flip-flops,
# so their hold check has no meaning and is removed. Their setup bound stays.
set_false_path -hold -from $inputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
