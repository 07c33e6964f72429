# The 3.3 V section's rows and voltage domain, cut into the rows that initialize_floorplan made

source [file join $::env(BULWARC_TABLES) domain.tcl]

set block [ord::get_db_block]
set core [$block getCoreArea]
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [[$row getBBox] yMin] $row }]]
set site [[lindex $rows 0 1] getSite]
set site_width [$site getWidth]

# NW.b1 between the two sections' NWells, rounded up to whole sites
set gap_sites [expr { int(ceil([ord::microns_to_dbu $::env(BULWARC_DOMAIN_GAP)] / double($site_width))) }]
set domain_x [expr { [$core xMax] - $domain_sites * $site_width }]
set left_sites [expr { ($domain_x - [$core xMin]) / $site_width - $gap_sites }]
if { $left_sites < 1 } {
  error "floorplan.tcl: a domain of $domain_sites sites and a gap of $gap_sites leave no 1.2 V row beside it"
}

set domain_rows [lsort -integer $domain_rows]
set first [lindex $domain_rows 0]
set last [lindex $domain_rows end]
if { $first < 0 || $last >= [llength $rows] || $last - $first != [llength $domain_rows] - 1 } {
  error "floorplan.tcl: rows $domain_rows of domain $domain_name are not rows of the core that follow one another"
}
set low [lindex $rows $first 0]
set high [expr { [lindex $rows $last 0] + [$site getHeight] }]

# initialize_floorplan can cut a domain's rows itself, but it leaves its gap above and below the domain
# as well and so takes away the rows under and over it. The rows are cut here instead.
foreach index $domain_rows {
  lassign [lindex $rows $index] y row
  set name [$row getName]
  set orient [$row getOrient]
  odb::dbRow_destroy $row
  odb::dbRow_create $block ${name}_1 $site [$core xMin] $y $orient HORIZONTAL $left_sites $site_width
  odb::dbRow_create $block ${name}_$domain_name $site $domain_x $y $orient HORIZONTAL $domain_sites $site_width
}

create_voltage_domain $domain_name -area [lmap value [list $domain_x $low [$core xMax] $high] {
  ord::dbu_to_microns $value }]

# Global placement builds a placer for every group of a region and diverges on one with nothing to
# move. tapcell.tcl fixes every cell of the domain, so the group is taken off its region, and
# tapcell.tcl and the power grid find the region by the domain's name.
set group [$block findGroup $domain_name]
[$block findRegion $domain_name] removeGroup $group

# An instance that an earlier step took out is only reported, because the strip netlist check fails
# on every missing instance.
foreach name $domain_instances {
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    puts "floorplan.tcl: no instance $name to put in domain $domain_name"
    continue
  }
  $group addInst $inst
}
puts "floorplan.tcl: domain $domain_name on rows $domain_rows, $domain_sites sites after a gap of $gap_sites\
  sites, [llength [$group getInsts]] instances"
