current_design ctrl

# CLOCK
create_clock -name clk -period 195.3125 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# INPUTS
# The comparator latch settles within 20 ns of the rising edge.
set_input_delay -max 20.0 -clock clk [get_ports cmp]
set_input_delay -min 2.0 -clock clk [get_ports cmp]
set_input_transition 0.5 [get_ports {cmp rst_n}]

# rst_n is asynchronous. It reaches only the set pins of the two synchroniser flops, and
# the second flop takes its release from the first, so no path from the pin is timed.
set_false_path -from [get_ports rst_n]

# OUTPUTS
set_output_delay 10.0 -clock clk [get_ports {dout ovl int_rst}]
set_load 0.02 [get_ports {dout ovl int_rst}]
