# Test case: taps on long rows for flow/taps.tcl, the core's right edge from CORE_RIGHT
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)
read_verilog $::env(NETLIST)
link_design libtest
initialize_floorplan -site axc7t -die_area {0 0 92 12} -core_area [list 1.38 2.38 $::env(CORE_RIGHT) 9.52]
source $::env(FLOW)/taps.tcl
insert_taps axc7t__tap_1 28.0
write_def $::env(OUT)
