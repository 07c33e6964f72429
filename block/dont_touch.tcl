# every strip instance as bw_strip.v has it
set strip_instances [get_cells *]
set_dont_touch $strip_instances
puts "dont_touch on [llength $strip_instances] strip instances"
