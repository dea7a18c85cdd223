# Clock and boundary
create_clock -name clk -period 1.0 [get_ports clk]
set_input_transition 0.05 [all_inputs]
set_input_delay 0.2 -clock clk [get_ports d]
set_output_delay 0.2 -clock clk [get_ports q]
set_load 0.01 [get_ports q]
