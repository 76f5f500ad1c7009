# ---------------------------------------------------------------------------------------------
# 1_floorplan.tcl: rca8_kit floorplan on the kit's CoreSite
# ---------------------------------------------------------------------------------------------
source $::env(FLOW)/plan.tcl

# Libraries and netlist
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_verilog $::env(BLOCK)/rca8_kit.v
link_design rca8_kit

# Rows on CoreSite
lassign [site_size] site_width row_height
set side [expr { $margin_sites * $site_width }]
set end [expr { $margin_rows * $row_height }]
initialize_floorplan -site CoreSite -utilization [expr { 100 * $core_utilisation }] \
  -aspect_ratio $core_aspect_ratio -core_space [list $end $end $side $side]

# Tracks and row ends as the kit's platform makes them: the kit has no tap or end cap, so its
# tapcell step only cuts the rows around blockages.
source $::env(PLATFORM)/make_tracks.tcl
cut_rows

source $::env(FLOW)/connect.tcl
write_db $::env(BLOCK)/1_floorplan.odb
