# baseband on the west edge, selects on the east edge towards the rail switches
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -pin_names {sel_a sel_b} -region right:*
