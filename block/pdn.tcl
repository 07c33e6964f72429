# bw_strip's power grid: followpins and straps for each voltage domain, and every supply pin connected
# by instance to the nets of the domain that the instance belongs to

source [file join $::env(BULWARC_TABLES) domain.tcl]

set block [ord::get_db_block]
set group [$block findGroup $domain_name]
set region [$block findRegion $domain_name]
if { $group eq "NULL" || $region eq "NULL" } {
  error "pdn.tcl: the floorplan made no voltage domain $domain_name"
}

# An instance of the domain's group takes the domain's nets. So does a cell that stands inside the
# domain's region, which at this step can only be a tap, railbreak or fill cell of tapcell.tcl; every
# other instance takes those of the 1.2 V rows.
proc inside { inst region } {
  if { [$inst getPlacementStatus] in {NONE UNPLACED} } {
    return 0
  }
  set box [$inst getBBox]
  foreach boundary [$region getBoundaries] {
    if { [$box xMin] >= [$boundary xMin] && [$box xMax] <= [$boundary xMax]
         && [$box yMin] >= [$boundary yMin] && [$box yMax] <= [$boundary yMax] } {
      return 1
    }
  }
  return 0
}

proc exactly { name } {
  return [regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]
}

# global_connect skips instances marked dont_touch, so the mark is lifted here and put
# back once the pins are connected.
set untouched {}
foreach inst [$block getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    lappend untouched $inst
  }
}

set members 0
foreach inst [$block getInsts] {
  if { [$inst getGroup] eq $group || ([$inst getGroup] eq "NULL" && [inside $inst $region]) } {
    set nets [list $domain_power $domain_ground]
    incr members
  } else {
    set nets {VDD VSS}
  }
  set pattern [exactly [$inst getName]]
  add_global_connection -net [lindex $nets 0] -inst_pattern $pattern -pin_pattern {^VDD$} -power
  add_global_connection -net [lindex $nets 1] -inst_pattern $pattern -pin_pattern {^VSS$} -ground
}
puts "pdn.tcl: $members instances on $domain_power, [expr { [llength [$block getInsts]] - $members }] on VDD"

# Filler placement comes after this script and puts bw_fill only in the 1.2 V rows, since tapcell.tcl
# filled the domain's. The flow's last global_connect connects them by this rule.
add_global_connection -net VDD -inst_pattern {FILLER_.*} -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern {FILLER_.*} -pin_pattern {^VSS$} -ground
global_connect

foreach inst $untouched {
  $inst setDoNotTouch 1
}

# followpins at the template's rail width in each domain's rows, TopMetal1 straps as the block's
# supply pins
set_voltage_domain -name CORE -power VDD -ground VSS
set_voltage_domain -name $domain_name -region [$region getName] -power $domain_power -ground $domain_ground

set pitch 30.24
set offset 6.0
define_pdn_grid -name strip -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid strip -layer Metal1 -width $::env(BULWARC_RAIL_WIDTH) -followpins
add_pdn_stripe -grid strip -layer TopMetal1 -width 2.2 -pitch $pitch -offset $offset -extend_to_boundary
add_pdn_connect -grid strip -layers {Metal1 TopMetal1}

# The 1.2 V straps stop short of the domain, and a domain strap in one of their columns would face
# their ends closer than TM1.b (1.64 um). So the domain's straps stand midway between those columns.
set core_x [ord::dbu_to_microns [[$block getCoreArea] xMin]]
set domain_x [ord::dbu_to_microns [[lindex [$region getBoundaries] 0] xMin]]
set column [expr { $pitch / 2 }]
set domain_offset [expr { fmod(fmod($offset + $column / 2 - ($domain_x - $core_x), $column) + $column, $column) }]
define_pdn_grid -name domain -voltage_domains $domain_name -pins TopMetal1
add_pdn_stripe -grid domain -layer Metal1 -width $::env(BULWARC_RAIL_WIDTH) -followpins
add_pdn_stripe -grid domain -layer TopMetal1 -width 2.2 -pitch $pitch -offset $domain_offset
add_pdn_connect -grid domain -layers {Metal1 TopMetal1}
