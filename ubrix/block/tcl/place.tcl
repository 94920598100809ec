source [file dirname [info script]]/read.tcl
read_db $::env(BLOCK_DIR)/1_floorplan.odb

# SLICES AT THEIR PLANNED SITES
foreach slice $slices {
  lassign $slice name x y orient
  place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}
check_placement -verbose

# BLOCK PINS
foreach pin $pins {
  lassign $pin name layer x y length width
  place_pin -pin_name $name -layer $layer -location [list $x $y] -pin_size [list $length $width]
}

finish 2_place.odb
