# pharam self-test constraints

# clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drives and loads
# The macro's own benches drive its pins from sg13g2_buf_2, and each macro input is one
# flop D pin (1.3 fF) and its wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set macro_pins [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set system_outputs [get_ports {test_pause test_done test_fail test_fail_addr[*]}]
set_load 0.005 $macro_pins
set_load 0.010 $system_outputs

# macro inputs
# The macro samples CE, WE, A and D at the rising edge of its CLK, which is clk. Setup and
# hold are the largest of the four pins over ss and ff, both at ss, 0.95 V, -40 C (make
# input-timing, control block schematic).
set macro_setup 0.111
set macro_hold 0.199
set_output_delay -clock clk -max $macro_setup $macro_pins
set_output_delay -clock clk -min [expr {-$macro_hold}] $macro_pins

# macro outputs
# Q is valid t_ACC after the read's edge, at worst 5.028 ns at the lowest supply (access
# bench, extracted blocks, ss, 0.95 V, -40 C), and holds until t_OH after the next read's
# edge. The hold keeps 0.805 ns, the smaller of two runs at ff, 1.32 V, -40 C (0.860 ns
# with the control block extracted).
set macro_access 5.028
set macro_output_hold 0.805
set_input_delay -clock clk -max $macro_access [get_ports {mem_q[*]}]
set_input_delay -clock clk -min $macro_output_hold [get_ports {mem_q[*]}]

# system side
# The system and the tester are given 30% of the period on their side of every port.
# Their registers launch no sooner than 5% of it after the edge, and their hold is taken
# as zero.
set system_inputs [get_ports {rst_n test_en test_resume sys_ce sys_we sys_a[*] sys_d[*]}]
set_input_delay -clock clk -max [expr {0.30 * $clk_period}] $system_inputs
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $system_inputs
set_output_delay -clock clk -max [expr {0.30 * $clk_period}] $system_outputs
set_output_delay -clock clk -min 0.0 $system_outputs
