# Places and routes a block of axc7t rows: openroad -exit flow/route.tcl, with the
# environment that `python -m axcarry.flow` sets.

foreach name {TECH_LEF SITE_LEF CELL_LEF LIBERTY NETLIST TOP OUT FLOW} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "route.tcl: $name is not set"
    }
}
set out $::env(OUT)
set site axc7t
set tap axc7t__tap_1
set fills {axc7t__fill_2 axc7t__fill_1}

# design
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# floorplan
initialize_floorplan -site $site -utilization $::env(UTILIZATION) -aspect_ratio $::env(ASPECT_RATIO) \
    -core_space $::env(CORE_SPACE)
source $::env(FLOW)/tracks.tcl
set core [ord::get_core_area]
set core_width [expr {[lindex $core 2] - [lindex $core 0]}]
set ::stripe_pitch [expr {max(10.0, $core_width / 2.0)}]
set ::stripe_offset [expr {min(4.0, $core_width / 4.0)}]

# taps
source $::env(FLOW)/taps.tcl
insert_taps $tap 30.0

# power
source $::env(FLOW)/pdn.tcl

# placement
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::env(DENSITY) -skip_initial_place
place_pins -hor_layers met3 -ver_layers met2
detailed_placement
optimize_mirroring
check_placement -verbose

# routing
set_routing_layers -signal met1-met3
global_route -guide_file $out/route.guide
detailed_route -output_drc $out/route_drc.rpt -or_seed 1 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "detailed_route left $violations violations; see $out/route_drc.rpt"
}

# fill
filler_placement $fills
check_placement -verbose

# outputs
write_db $out/$::env(TOP).odb
write_def $out/$::env(TOP).def
write_verilog $out/$::env(TOP)_routed.v
