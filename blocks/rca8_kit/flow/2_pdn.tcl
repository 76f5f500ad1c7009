# ---------------------------------------------------------------------------------------------
# 2_pdn.tcl: rails and end straps of rca8_kit
# ---------------------------------------------------------------------------------------------
source $::env(FLOW)/plan.tcl
read_db $::env(BLOCK)/1_floorplan.odb
lassign [site_size] site_width row_height
set width [rail_width]

# Supply grid
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rows -voltage_domains CORE -pins Metal2
add_pdn_stripe -grid rows -layer Metal1 -width $width -followpins -extend_to_boundary

# A VSS and a VDD strap on Metal2 in the die margin beside both row ends, as in rca8_all
set core [[ord::get_db_block] getCoreArea]
set core_width [ord::dbu_to_microns [$core dx]]
set outer [expr { $strap_outer_sites * $site_width }]
set inner [expr { $strap_inner_sites * $site_width }]
add_pdn_stripe -grid rows -layer Metal2 -width $width -allow_out_of_core \
  -offset [expr { -$outer }] -spacing [expr { $outer - $inner - $width }] \
  -pitch [expr { $core_width + $outer + $inner }] -starts_with GROUND -extend_to_boundary
add_pdn_connect -grid rows -layers {Metal1 Metal2}
pdngen
write_db $::env(BLOCK)/2_pdn.odb
