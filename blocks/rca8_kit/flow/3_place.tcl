# ---------------------------------------------------------------------------------------------
# 3_place.tcl: pins and placement of rca8_kit
# ---------------------------------------------------------------------------------------------
source $::env(FLOW)/plan.tcl
read_db $::env(BLOCK)/2_pdn.odb

# Cells first without their pins, then the pins beside them, then the cells again, as the
# kit's flow places them
global_placement -skip_io -density $place_density
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
global_placement -density $place_density
detailed_placement
check_placement -verbose
write_db $::env(BLOCK)/3_place.odb
