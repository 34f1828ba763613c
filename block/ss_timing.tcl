# The flow times the block at tt only, so the routed netlist is timed again here at ss with its SPEF.
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty $::env(TRITBANK_HOME)/lib/tritbank__ss_100C_1v60.lib
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design tritbank_block
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -violators
