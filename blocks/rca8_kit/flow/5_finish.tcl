# ---------------------------------------------------------------------------------------------
# 5_finish.tcl: fillers, nets again, and the final views of rca8_kit
# ---------------------------------------------------------------------------------------------
source $::env(FLOW)/plan.tcl
read_db $::env(BLOCK)/4_route.odb
filler_placement $fill_cells

# The fillers arrived after the netlist, so their pins join the nets here.
source $::env(FLOW)/connect.tcl
check_placement -verbose
write_db $::env(BLOCK)/6_final.odb
write_def $::env(BLOCK)/6_final.def

# The schematic for LVS, with the fillers, since sg13g2_decap_4 and sg13g2_decap_8 hold devices
# that the layout's extraction finds. It names the kit's cell CDL for their subcircuits.
set written $::env(BLOCK)/rca8_kit.cdl.tmp
write_cdl -include_fillers -masters $::env(CELL_CDL) $written
set input [open $written]
set body [read $input]
close $input
set output [open $::env(BLOCK)/rca8_kit.cdl w]
puts $output "* rca8_kit: written by blocks/rca8_kit/flow/5_finish.tcl through OpenROAD's write_cdl; do not edit."
puts $output ".INCLUDE $::env(CELL_CDL)"
puts -nonewline $output $body
close $output
file delete $written
