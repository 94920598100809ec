source [file dirname [info script]]/read.tcl
read_db $::env(BLOCK_DIR)/2_place.odb

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# STRAPS
# A Metal5 strap lies over each Metal1 rail and joins it through via stacks at every cut pitch, whose Metal2 to
# Metal4 pads merge into strips along the rail. No net crosses a rail, so the pins sit at the row's ends.
# pdngen's offsets are stripe centre lines.
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
foreach strap $straps {
  lassign $strap net centre width
  add_pdn_stripe -grid grid -layer Metal5 -width $width -pitch $die_height -offset $centre -nets $net
}
add_pdn_connect -grid grid -layers {Metal1 Metal5} -cut_pitch [list $cut_pitch $cut_pitch]
pdngen -failed_via_report $::env(BLOCK_DIR)/pdn_vias.rpt

finish 3_pdn.odb
