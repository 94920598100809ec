# READ THE KIT'S TECHNOLOGY LEF, OUR SITE AND CELL LEFS, AND THE PLAN
source $::env(BLOCK_DIR)/plan.tcl
read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}

proc dbu {um} {
  return [expr {round($um * [[ord::get_db_block] getDefUnits])}]
}

proc finish {odb} {
  write_db $::env(BLOCK_DIR)/$odb
}
