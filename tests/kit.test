source [file join [file dirname [info script]] common.tcl]

test kit-load {the sky130 table names its devices} -body {
    dict get [bss::kit::load sky130] nfet
} -result sky130_fd_pr__nfet_g5v0d10v5

test kit-unknown {the made-up kit nokit fails} -body {
    bss::kit::load nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test kit-garbled {a table with an unclosed bracket fails} -body {
    bss::kit::load sky130 [case_root garbled_kit]
} -returnCodes error -match glob -result {kit table */garbled_kit/kits/sky130.tcl is garbled: *}

test kit-stray-command {a command other than set or expr in a table fails} -body {
    bss::kit::load sky130 [case_root stray_command]
} -returnCodes error -match glob -result {kit table * is garbled: invalid command name "file"}

test kit-misnamed {a table that names another kit fails} -body {
    bss::kit::load sky130 [case_root misnamed_kit]
} -returnCodes error -match glob -result {kit table * names kit 'sg13g2', not 'sky130'}

test kit-missing-key {a table without a layout grid fails} -body {
    set root [makeDirectory nogrid]
    makeDirectory [file join nogrid kits]
    makeFile "set kit(name) sky130\nset kit(nfet) x\n" [file join nogrid kits sky130.tcl]
    bss::kit::load sky130 $root
} -returnCodes error -match glob -result {kit table * has no 'grid_um'}

test kit-derating {the met1 current at 125 C is the kit's 2.8 mA/um at 90 C times 0.28} -body {
    format %.3f [dict get [bss::kit::load sky130] current_ma_per_um,met1]
} -result 0.784

cleanupTests
