package ifneeded tig 1.0 [list source [file join $dir tig_measure.tcl]]
