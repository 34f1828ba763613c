# SUPPLIES
# Again, for the taps placed since the floorplan.
source [file join [file dirname [info script]] supplies.tcl]

# GRID
# VMID rides as a secondary supply on met4 and met5 only. Its met2 rails in the rows come after pdngen,
# from vmid_rails.tcl, because pdngen draws followpins on row edges only.
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VMID
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins -nets {VDD VSS}
add_pdn_stripe -grid grid -layer met4 -width 1.6 -spacing 4.0 -pitch 20.0 -offset 2.0 -nets {VDD VSS VMID}
add_pdn_stripe -grid grid -layer met5 -width 1.6 -spacing 4.0 -pitch 20.0 -offset 2.0 -nets {VDD VSS VMID}
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
