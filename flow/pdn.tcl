# Power grid: the cells' met1 rails, met4 stripes with the block's supply pins

# supplies
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND

# rails and stripes
define_pdn_grid -name core -voltage_domains CORE -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch $::stripe_pitch -offset $::stripe_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen
