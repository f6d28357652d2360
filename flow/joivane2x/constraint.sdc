current_design joivane2x_logic

set period 32.0

create_clock -name clk2 -period $period [get_ports clk2]
set_clock_uncertainty 0.2 [get_clocks clk2]
set_clock_transition 0.5 [get_clocks clk2]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# clkdiv toggles clka after clk2 rises, and each instance's code follows its own clock's fall a few nanoseconds later
set_input_delay -clock clk2 -max 3.0 [get_ports clka]
set_input_delay -clock clk2 -min 0.3 [get_ports clka]
set_input_delay -clock clk2 -max 8.0 [get_ports {code_a[*] code_b[*]}]
set_input_delay -clock clk2 -min 0.5 [get_ports {code_a[*] code_b[*]}]

# rst_n is clkdiv's rstb_n, released on a clk2 fall, and the stream register resets asynchronously
set_input_delay -clock clk2 -clock_fall -max 4.0 [get_ports rst_n]
set_input_delay -clock clk2 -clock_fall -min 0.3 [get_ports rst_n]

set_input_transition 0.5 [all_inputs]

# OUTPUTS
# The stream is taken at the next clk2 rise
set_output_delay -clock clk2 -max 10.0 [all_outputs]
set_output_delay -clock clk2 -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
