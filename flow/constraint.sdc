# Constraints of lna_trim

current_design lna_trim

# The tester's 2 MHz search clock, high for the first 100 ns. The latch
# decides on the rising edge and the SAR acts on the falling one.
set clk_period 500.0
set clk_high 100.0
create_clock -name clk -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

# Jitter applies to setup only. The register hold checks launch and capture
# on the same edge, where it cancels, and the port paths hold by 100 ns or
# more.
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# The specification's 5 % derate on cells and wires
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Comparator latch output. CMP started to fall 16.6 ns after the rising edge
# in a trim run at ss_cold, and the SAR takes it on the falling edge.
set_input_delay -max 30.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# Tester levels, changed on the rising edge
set tester_inputs [get_ports {rst_n start load code_in[*]}]
set_input_delay -max 20.0 -clock clk $tester_inputs
set_input_delay -min 0.0 -clock clk $tester_inputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n start load code_in[*]}]

# The bias settles for about 190 ns after a code change, and the comparison
# node is released about 230 ns after the falling edge at the earliest (trim
# run at ss_hot). We give code and done 20 ns from the falling edge to reach
# the standard buffers, written as an output delay before the next rising
# edge.
set output_budget 20.0
set bias_outputs [get_ports {code[*] done}]
set_output_delay -max [expr {$clk_period - $clk_high - $output_budget}] -clock clk $bias_outputs
set_output_delay -min 0.0 -clock clk $bias_outputs

# sg13g2_buf_1 input (2.3 fF) and its route
set_load 0.01 $bias_outputs
