# ---------------------------------------------------------------------------------------------
# 4_route.tcl: global and detailed routing of rca8_kit
# ---------------------------------------------------------------------------------------------
source $::env(FLOW)/plan.tcl
read_db $::env(BLOCK)/3_place.odb

# The kit platform's fastroute.tcl: its layers, and 5 % off each layer's capacity
set_routing_layers -signal $routing_layers
set_global_routing_layer_adjustment $routing_layers 0.05
global_route -congestion_report_file $::env(BLOCK)/congestion.rpt
detailed_route -output_drc $::env(BLOCK)/route_drc.rpt -or_seed 1 -verbose 1
if { [detailed_route_num_drvs] != 0 } {
  error "the detailed router ended with [detailed_route_num_drvs] violations: see $::env(BLOCK)/route_drc.rpt"
}
if { ![design_is_routed] } {
  error "rca8_kit has nets that are not routed"
}
write_db $::env(BLOCK)/4_route.odb
