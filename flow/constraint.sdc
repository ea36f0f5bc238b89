source /opt/signoff/sdc.tcl

set inputs_async [get_ports {en bypass code_in[*]}]
set outputs_registered [get_ports {code[*] cal_on div_run bias_on ready}]

# CLOCKS
create_clock -name clk -period 166.667 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# comp_clk is clk inverted and gated by comp_gate. A combinational generated clock on the port keeps its latency on the
# path from clk through the NOR gate, never through the register of the enable.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational -invert [get_ports comp_clk]

# DERATES AND LIMITS
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# COMPARATOR DECISION
# The comparator starts to decide on the rise of comp_clk, in the low half of clk, and its output latch holds the
# decision until the next rise. The decision takes 10 ns at most, and the next rising edge of clk reads it.
set_input_delay -clock comp_clk -max 10.0 [get_ports comp]
set_input_delay -clock comp_clk -min 0.5 [get_ports comp]

# OUTPUTS TO THE ANALOG BLOCKS
set_output_delay {*}$outside -max 10.0 $outputs_registered
set_output_delay {*}$outside -min 0.0 $outputs_registered

# ASYNCHRONOUS AND STATIC INPUTS
# en passes the two-flip-flop synchroniser, and bypass and code_in are set while en is low and first read two
# periods after it rises. Each keeps a 10 ns bound on its wire in place of a clocked check.
set_input_delay -clock clk 0.0 $inputs_async
set_max_delay -ignore_clock_latency 10.0 -from $inputs_async
set_false_path -hold -from $inputs_async

# rst_n must be released while en is low. The clock gate is then closed and the synchroniser holds zeros, so the
# release reaches no register that can change state.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
