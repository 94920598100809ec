source [file dirname [info script]]/read.tcl
read_db $::env(BLOCK_DIR)/3_pdn.odb

# SIGNAL ROUTES
# Metal1 carries the rails and Metal5 the straps; the nets that abutment leaves open go on Metal2 to Metal4.
set_thread_count $::env(THREADS)
set_routing_layers -signal Metal2-Metal4
# A one-row block is a single row of gcells, with no vertical capacity to count; the detailed router, which is
# gated on zero violations below, does the vertical wiring inside it.
global_route -verbose -allow_congestion
# A route that cannot be cleaned stops after 20 passes instead of 64.
detailed_route -output_drc $::env(BLOCK_DIR)/route_drc.rpt -droute_end_iter 20 -verbose 1
set faults [detailed_route_num_drvs]
if {$faults > 0} {
  error "detailed_route left $faults violations (route_drc.rpt)"
}

finish 4_route.odb
write_def $::env(BLOCK_DIR)/4_route.def
