# pad side at the bottom edge, core side at the top, as the strip's port table gives them
source [file join $::env(BULWARC_TABLES) ports.tcl]
set_io_pin_constraint -region bottom:* -pin_names [get_ports $pad_ports]
set_io_pin_constraint -region top:* -pin_names [get_ports $core_ports]
