package ifneeded meas 1.0 [list apply {{dir} {
    source [file join $dir raw.tcl]
    source [file join $dir figures.tcl]
    package provide meas 1.0
}} $dir]
