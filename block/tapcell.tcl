# bw_tap closes both ends of every row
tapcell -endcap_master bw_tap -endcap_prefix TAP_

# The two VDD clamps stand inside the end taps, one at the left end of the lowest row and one at
# the right end of the highest, fixed there before global placement.
set block [ord::get_db_block]
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [lindex [$row getOrigin] 1] $row }]]
set tap [[ord::get_db] findMaster bw_tap]

# A clamp that an earlier step took out of the block is left to the strip netlist check, which reports
# every missing instance; stopping here would hide the others.
proc place_clamp { block name row side tap } {
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    puts "tapcell.tcl: no instance $name to place"
    return
  }
  set box [$row getBBox]
  set width [[$inst getMaster] getWidth]
  if { $side eq "left" } {
    set x [expr { [$box xMin] + [$tap getWidth] }]
  } else {
    set x [expr { [$box xMax] - [$tap getWidth] - $width }]
  }
  if { $x < [$box xMin] + [$tap getWidth] || $x + $width > [$box xMax] - [$tap getWidth] } {
    error "tapcell.tcl: $name ([expr { $width / 1000.0 }] um) does not fit between the end taps of its row"
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x [$box yMin]
  $inst setPlacementStatus FIRM
}

place_clamp $block vdd_clamp_0 [lindex $rows 0 1] left $tap
place_clamp $block vdd_clamp_1 [lindex $rows end 1] right $tap
