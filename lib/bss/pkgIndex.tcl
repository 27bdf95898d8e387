package ifneeded bss 0.1 [list source [file join $dir bss.tcl]]
