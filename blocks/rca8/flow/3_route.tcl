# ---------------------------------------------------------------------------------------------
# 3_route.tcl: global and detailed routing of rca8_all
# ---------------------------------------------------------------------------------------------
read_db $::env(BLOCK)/2_pdn.odb
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $::env(BLOCK)/congestion.rpt
detailed_route -output_drc $::env(BLOCK)/route_drc.rpt -or_seed 1 -verbose 1
write_db $::env(BLOCK)/3_route.odb
