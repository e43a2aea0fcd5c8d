current_design pecwin_encoder

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERMOMETER
# The comparator SR latches settle at most 1.7 ns after the rising edge and change
# no earlier than 0.2 ns after the next one. The falling-edge registers capture them.
set_input_delay -clock clk -max 1.7 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {therm[*]}]
set_input_transition 0.3 [get_ports {therm[*]}]

# RESET
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_transition 0.3 [get_ports rst_n]

# OUTPUTS
# The code and flags change on the falling edge and are taken by the controller on
# the next rising edge, half a period later. Of that half period 0.5 ns is left to
# the controller's own setup and wire.
set_output_delay -clock clk -max 0.5 [get_ports {code[*] over under}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] over under}]
set_load 0.01 [get_ports {code[*] over under}]
