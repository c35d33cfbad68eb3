create_clock -name vclk -period 1.0
set_input_delay 0 -clock vclk [get_ports in_*]
set_output_delay 0 -clock vclk [get_ports out_*]
set_input_transition 0.03 [get_ports in_*]
set_load 0.004 [get_ports out_*]
