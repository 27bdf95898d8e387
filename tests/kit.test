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

# the resistor corner of each process corner, as the locked limits give it
proc locked_res_corners {kit} {
    set file [open [file join $::bss::root signoff mux2_$kit.limits.toml]]
    set text [read $file]
    close $file
    set corners [dict create]
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[spec]]} \x01] $block] \x01] 0]
        if {![regexp {name = "(\w+)"} $block -> name]} {
            error "a corner of mux2_$kit.limits.toml has no name"
        }
        set res typ
        regexp {res = "(\w+)"} $block -> res
        dict set corners $name $res
    }
    return $corners
}

test kit-res-corners {each kit table pairs its corners with the resistor corners of the locked limits} -body {
    lmap kit {sky130 sg13g2} {
        set table [bss::kit::load $kit]
        set mine [dict create]
        foreach corner [dict get $table corners] {
            dict set mine $corner [dict get $table res,$corner]
        }
        expr {$mine eq [locked_res_corners $kit] ? "same" : "$mine against [locked_res_corners $kit]"}
    }
} -result {same same}

test kit-sg13g2-devices {the sg13g2 table names the HV devices and rhigh} -body {
    set table [bss::kit::load sg13g2]
    list [dict get $table nfet] [dict get $table pfet] [dict get $table resistor] [dict get $table signoff_kit]
} -result {sg13_hv_nmos sg13_hv_pmos rhigh ihp-sg13g2}

test kit-known {both kits are known} -body {
    bss::kit::known
} -result {sg13g2 sky130}

cleanupTests
