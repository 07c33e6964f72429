# pad side at the bottom edge, core side at the top
set_io_pin_constraint -region bottom:* -pin_names [get_ports {PAD_IN[*] PAD_OUT[*]}]
set_io_pin_constraint -region top:* -pin_names [get_ports {CORE_IN[*] CORE_OUT[*] TIE_HI TIE_LO}]
