create_clock -name clk -period 62.5 [get_ports clk]

set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# the latch resolves in the low half of the cycle and cmp is sampled on the next rising edge
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# pd is an asynchronous clear, and its release reaches the sequencer only through the two-flop synchroniser
set_false_path -from [get_ports pd]

# data is read on the rising edge after valid
set_output_delay -clock clk -max 31.25 [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]
