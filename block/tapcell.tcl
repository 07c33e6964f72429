# Row ends and fixed cells: bw_tap where a row meets the core's edge, bw_railbreak where it faces the
# 3.3 V domain's gap, the four clamps, and bw_fill in the domain's free sites

set block [ord::get_db_block]
set db [ord::get_db]
set core [$block getCoreArea]
set tap [$db findMaster bw_tap]
set railbreak [$db findMaster bw_railbreak]
set fill [$db findMaster bw_fill]
set prefixes [dict create $tap TAP $railbreak RAILBREAK]

# voltage domains that the floorplan made, each a group and a region of the same name
set regions {}
foreach group [$block getGroups] {
  set region [$block findRegion [$group getName]]
  if { [$group getType] in {VOLTAGE_DOMAIN POWER_DOMAIN} && $region ne "NULL" } {
    foreach box [$region getBoundaries] {
      lappend regions [list [$box xMin] [$box yMin] [$box xMax] [$box yMax] $group]
    }
  }
}

proc domain_of { box } {
  foreach region $::regions {
    lassign $region x0 y0 x1 y1 group
    if { [$box xMin] >= $x0 && [$box xMax] <= $x1 && [$box yMin] >= $y0 && [$box yMax] <= $y1 } {
      return $group
    }
  }
  return ""
}

proc place { inst row x status {orient ""} } {
  $inst setOrient [expr { $orient eq "" ? [$row getOrient] : $orient }]
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus $status
}

# Row ends. The railbreak's short side is its left one as drawn, so at a row's right end it stands
# mirrored, as the taps do. Each row's span between its end cells goes into spans as
# {y x row domain low high}, ordered by y and then x.
set mirrored {R0 MY MX R180}
set spans {}
foreach row [$block getRows] {
  set box [$row getBBox]
  set name [$row getName]
  set left [expr { [$box xMin] == [$core xMin] ? $tap : $railbreak }]
  set right [expr { [$box xMax] == [$core xMax] ? $tap : $railbreak }]
  set low [expr { [$box xMin] + [$left getWidth] }]
  set high [expr { [$box xMax] - [$right getWidth] }]

  place [odb::dbInst_create $block $left [dict get $prefixes $left]_${name}_LEFT] $row [$box xMin] LOCKED
  place [odb::dbInst_create $block $right [dict get $prefixes $right]_${name}_RIGHT] $row $high LOCKED \
    [dict get $mirrored [$row getOrient]]

  lappend spans [list [$box yMin] [$box xMin] $row [domain_of $box] $low $high]
}
set spans [lsort -integer -index 0 [lsort -integer -index 1 $spans]]
set core_spans [lsearch -all -inline -index 3 -exact $spans ""]

# The two VDD clamps stand inside the end cells, at the left end of the lowest 1.2 V row and at the
# right end of the highest. A clamp that an earlier step took out of the block is left to the strip
# netlist check, which reports every missing instance; stopping here would hide the others.
foreach name {vdd_clamp_0 vdd_clamp_1} span [list [lindex $core_spans 0] [lindex $core_spans end]] side {left right} {
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    puts "tapcell.tcl: no instance $name to place"
    continue
  }
  lassign $span y x row domain low high
  set width [[$inst getMaster] getWidth]
  if { $width > $high - $low } {
    error "tapcell.tcl: $name ([expr { $width / 1000.0 }] um) does not fit between the end cells of [$row getName]"
  }
  place $inst $row [expr { $side eq "left" ? $low : $high - $width }] FIRM
}

# A domain's instances that are not placed yet go, in the order of their names, side by side from the
# left end of its lowest row, each into the first row where it fits, and bw_fill takes every site left, so that the placer has
# nothing to put there.
foreach group [$block getGroups] {
  set free [lsearch -all -inline -index 3 -exact $spans $group]
  if { $free eq "" } {
    continue
  }
  foreach inst [lsort -command {apply {{a b} { string compare [$a getName] [$b getName] }}} [$group getInsts]] {
    if { [$inst getPlacementStatus] ni {NONE UNPLACED} } {
      continue
    }
    set width [[$inst getMaster] getWidth]
    set index [lsearch -exact [lmap span $free { expr { [lindex $span 5] - [lindex $span 4] >= $width } }] 1]
    if { $index < 0 } {
      error "tapcell.tcl: [$inst getName] ([expr { $width / 1000.0 }] um) does not fit in the rows of domain\
        [$group getName]"
    }
    lassign [lindex $free $index] y x row domain low high
    place $inst $row $low FIRM
    lset free $index 4 [expr { $low + $width }]
  }

  set count 0
  foreach span $free {
    lassign $span y x row domain low high
    for { set x $low } { $x + [$fill getWidth] <= $high } { incr x [$fill getWidth] } {
      place [odb::dbInst_create $block $fill FILL_[$group getName]_$count] $row $x LOCKED
      incr count
    }
  }
  puts "tapcell.tcl: domain [$group getName] holds [llength [$group getInsts]] instances and $count bw_fill"
}
