package ifneeded feltslicer 0.1 [list source [file join $dir feltslicer.tcl]]
