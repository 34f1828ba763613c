current_design tritbank_block

# CLOCK
# 5 ns covers the slowest register input at ss from the committed Liberty with the port delays below
# (tsti_1 0.27 ns, tpti_1 fall 1.46 ns, tdff2_1 setup 0.77 ns at a 1.23 ns D slew).
create_clock -name clk -period 5.0 [get_ports clk]

# PORTS
set_input_delay 1.0 -clock clk [get_ports {sleep sleep_b trit_in[*] trit_neg}]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1225 [all_inputs]
set_load 0.007071 [all_outputs]
