current_design enkib_ctrl

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# INPUTS
# The latch decides on the falling edge and holds its decision, so cmp changes within 100 ns after the fall.
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# The synchroniser takes rst_n at any time. It is timed as if it came from a register of the chip on the same clock,
# up to a fifth of a period after the rising edge.
set_input_delay -clock clk -max 200 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]

# OUTPUTS
# The DAC and the filter settle in the first half period, so the code must reach the DAC's drivers within 50 ns of
# the rising edge. lock and enable are held to the same.
set_output_delay -clock clk -max 950 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# One buffer input and 10 fF of wire on each output
set_load 0.0125 [all_outputs]
