# bw_strip's power grid, with every supply pin connected by instance as block/supplies.csv states it

set supplies_path [file join [file dirname [file normalize [info script]]] supplies.csv]

# taps and fill cells, by name; a pattern must match the whole name
set physical {(TAP|FILLER)_.*}

# supply table
proc read_supplies { path } {
  set file [open $path r]
  set lines [split [string trim [read $file]] "\n"]
  close $file
  if { [string trim [lindex $lines 0]] ne "instance,VDD,VSS" } {
    error "$path: the first line must be instance,VDD,VSS"
  }
  set supplies [dict create]
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [split [string trim $line] ","]
    if { [llength $fields] != 3 || [lsearch -exact $fields ""] >= 0 } {
      error "$path:$number: cannot read '$line'"
    }
    lassign $fields instance power ground
    if { [dict exists $supplies $instance] } {
      error "$path:$number: $instance is listed twice"
    }
    dict set supplies $instance [list $power $ground]
  }
  return $supplies
}

set supplies [read_supplies $supplies_path]
set block [ord::get_db_block]

# The table and the block must name the same instances, apart from the taps placed so far. An instance
# that an earlier step took out is only reported here, because the strip netlist check fails on every
# missing instance and a stop here would hide the others.
foreach instance [dict keys $supplies] {
  if { [$block findInst $instance] eq "NULL" } {
    puts "pdn.tcl: $supplies_path lists $instance, which is not in the block"
    dict unset supplies $instance
  }
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { ![dict exists $supplies $name] && ![regexp "^$physical\$" $name] } {
    error "$name ([[$inst getMaster] getName]) has no row in $supplies_path"
  }
}

# supply pins by instance
proc exactly { name } {
  return [regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]
}

# global_connect skips instances marked dont_touch, so the mark is lifted here and put
# back once the pins are connected.
set untouched {}
foreach instance [dict keys $supplies] {
  set inst [$block findInst $instance]
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    lappend untouched $inst
  }
}

foreach {instance nets} $supplies {
  lassign $nets power ground
  add_global_connection -net $power -inst_pattern [exactly $instance] -pin_pattern {^VDD$} -power
  add_global_connection -net $ground -inst_pattern [exactly $instance] -pin_pattern {^VSS$} -ground
}

# Taps and fill cells stand in the 1.2 V rows. Filler placement comes after this script, and the flow's
# last global_connect applies the same rules to the fill cells.
add_global_connection -net VDD -inst_pattern $physical -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern $physical -pin_pattern {^VSS$} -ground
global_connect

foreach inst $untouched {
  $inst setDoNotTouch 1
}

# followpins at the template's rail width, TopMetal1 straps as the block's supply pins
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name strip -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid strip -layer Metal1 -width $::env(BULWARC_RAIL_WIDTH) -followpins
add_pdn_stripe -grid strip -layer TopMetal1 -width 2.2 -pitch 30.24 -offset 6.0 -extend_to_boundary
add_pdn_connect -grid strip -layers {Metal1 TopMetal1}
