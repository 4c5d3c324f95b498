package ifneeded suksize 0.1 [list source [file join $dir suksize.tcl]]
