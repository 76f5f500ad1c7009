# ---------------------------------------------------------------------------------------------
# 4_finish.tcl: FILL, nets again, and the final views of rca8_all
# ---------------------------------------------------------------------------------------------
read_db $::env(BLOCK)/3_route.odb
filler_placement FILL

# FILL arrived after the netlist, so its pins join the nets here.
source $::env(FLOW)/connect.tcl
check_placement -verbose
write_db $::env(BLOCK)/6_final.odb
write_def $::env(BLOCK)/6_final.def

# Parasitics of the routed nets, for OpenSTA
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BLOCK)/6_final.spef
