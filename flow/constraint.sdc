current_design joivane_logic

set period 64.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Stage-1 latches fire after CLK falls and flash latches after CLK rises, each within a few nanoseconds
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {stage1[*]}]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports {stage1[*]}]
set_input_delay -clock clk -max 4.0 [get_ports {flash[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {flash[*]}]

# rst_n is released while CLK is high, 1 to 24 ns after it rises, and the registers reset asynchronously
set_input_delay -clock clk -max 24.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

set_input_transition 0.5 [all_inputs]

# OUTPUTS
# The code is taken at the next CLK fall
set_output_delay -clock clk -clock_fall -max 10.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
