# ---------------------------------------------------------------------------------------------
# 1_floorplan.tcl: rca8_all floorplan, placement plan and end caps
# ---------------------------------------------------------------------------------------------
source $::env(BLOCK)/plan.tcl

# Libraries and netlist
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK)/rca8_all.v
link_design rca8_all

# Rows on vosum_site, flipped in turn
initialize_floorplan -site vosum_site -die_area $die_area -core_area $core_area
if { [llength [[ord::get_db_block] getRows]] != $block_rows } {
  error "the floorplan has [llength [[ord::get_db_block] getRows]] rows, the plan $block_rows"
}

# Tracks on the template's pitches
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $column_offset -x_pitch $column_pitch \
    -y_offset 0 -y_pitch $track_pitch
}

# BIAS column and chains
place_plan

# TAP at both row ends
tapcell -endcap_master TAP -endcap_prefix TAP_

source $::env(FLOW)/connect.tcl
write_db $::env(BLOCK)/1_floorplan.odb
