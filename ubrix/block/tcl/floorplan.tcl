source [file dirname [info script]]/read.tcl
read_verilog $::env(BLOCK_DIR)/netlist.v
link_design $block_name

# ROWS
# initialize_floorplan snaps the core to whole rows from the die's corner, so the rows that sit one margin
# above it are made again here.
initialize_floorplan -site ubx_cml -die_area [list 0 0 $die_width $die_height] \
  -core_area [list 0 0 $die_width [expr {$row_height * [llength $rows]}]]
set block [ord::get_db_block]
foreach row [$block getRows] {
  odb::dbRow_destroy $row
}
set site ""
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite ubx_cml]] ne "NULL"} {
    set site $found
  }
}
foreach row $rows {
  lassign $row name y orient
  odb::dbRow_create $block $name $site 0 [dbu $y] $orient HORIZONTAL $sites [dbu $site_width]
}
$block setCoreArea [odb::new_Rect 0 0 [dbu $die_width] [dbu $die_height]]

# TRACKS
# Pins sit on site centres, so the vertical layers' tracks are offset by half a site.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset [expr {$site_width / 2}] -x_pitch $site_width -y_offset 0 -y_pitch $track
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2 -x_pitch 4 -y_offset 2 -y_pitch 4

finish 1_floorplan.odb
