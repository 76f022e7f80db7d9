package ifneeded meas 1.0 [list source [file join $dir meas.tcl]]
