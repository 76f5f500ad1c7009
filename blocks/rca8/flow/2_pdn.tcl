# ---------------------------------------------------------------------------------------------
# 2_pdn.tcl: rails, end straps and pins of rca8_all
# ---------------------------------------------------------------------------------------------
source $::env(BLOCK)/plan.tcl
read_db $::env(BLOCK)/1_floorplan.odb

# Supply grid
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rows -voltage_domains CORE -pins Metal2
add_pdn_stripe -grid rows -layer Metal1 -width $rail_width -followpins -extend_to_boundary

# Metal2 straps in the die margin, beside both row ends: a strap over a cell would take a
# Metal2 column from the router, and OpenROAD's check_placement refuses a cell under one.
add_pdn_stripe -grid rows -layer Metal2 -width $strap_width -allow_out_of_core \
  -offset [expr { -$column_pitch - $column_offset }] -spacing [expr { $column_pitch - $strap_width }] \
  -pitch [expr { $row_sites * $site_width + 2 * $column_pitch }] \
  -starts_with GROUND -extend_to_boundary
add_pdn_connect -grid rows -layers {Metal1 Metal2}
pdngen

# Signal pins on the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
write_db $::env(BLOCK)/2_pdn.odb
