current_design pecwin_encoder

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# The converter's clock driver (pecwin_clock) lies between the clk pin of the IP and
# this block: 0.30 ns at ss, -40 C and 0.17 ns at ff, -40 C, simulated with its loads.
# The thermometer comes from a branch of the same driver, so its input delay takes this
# latency too, while the controller at the outputs is clocked from the clk pin itself.
set_clock_latency -source -max 0.30 [get_clocks clk]
set_clock_latency -source -min 0.17 [get_clocks clk]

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
# the next rising edge at the clk pin, half a period later. 0.5 ns is left to the
# controller's setup (0.40 ns for dfxtp_1 at the slow corner) and its wire.
set_output_delay -clock clk -max 0.5 -source_latency_included [get_ports {code[*] over under}]
set_output_delay -clock clk -min 0.0 -source_latency_included [get_ports {code[*] over under}]
set_load 0.01 [get_ports {code[*] over under}]
