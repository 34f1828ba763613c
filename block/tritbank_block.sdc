current_design tritbank_block

# CLOCK
# 5 ns covers the slowest rail-to-rail register input at ss from the committed Liberty with the port delays below
# (tsti_1 fall 0.57 ns, tnti_1 rise 2.13 ns, tdff2_1 setup -0.32 ns at a 1.14 ns D slew). A change of trit_neg into
# 0 is not covered at ss, since tsti_1 takes 6.7 ns there to enter the mid bin.
create_clock -name clk -period 5.0 [get_ports clk]

# PORTS
set_input_delay 1.0 -clock clk [get_ports {sleep sleep_b trit_in[*] trit_neg}]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1225 [all_inputs]
set_load 0.007071 [all_outputs]
