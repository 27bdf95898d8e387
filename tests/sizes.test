source [file join [file dirname [info script]] common.tcl]

test sizes-read-good {a clean size file gives every size} -body {
    bss::sizes::read sky130 [case_root good]
} -result {w_switch_um 2200 l_switch_um 0.5 fingers_switch 22}

test sizes-read-project {the committed sky130 sizes read} -body {
    dict exists [bss::sizes::read sky130] w_switch_um
} -result 1

test sizes-missing-file {a missing size file fails} -body {
    bss::sizes::read sky130 [case_root missing_sizes]
} -returnCodes error -match glob -result {size file */sizes/sky130.tcl is missing}

test sizes-garbled-line {a mistyped value fails and names its line} -body {
    bss::sizes::read sky130 [case_root garbled_sizes]
} -returnCodes error -match glob -result {*sky130.tcl:3: garbled size line 'set size(l_switch_um) O.5'}

test sizes-unknown-kit {the made-up kit nokit fails} -body {
    bss::sizes::read nokit
} -returnCodes error -match glob -result {unknown kit 'nokit' (known kits: *sky130*)}

test sizes-duplicate {a size set twice fails} -body {
    bss::sizes::read sky130 [case_root duplicate_size]
} -returnCodes error -match glob -result {*:2: size 'w_switch_um' is set twice}

test sizes-empty {a file without sizes fails} -body {
    bss::sizes::read sky130 [case_root empty_sizes]
} -returnCodes error -match glob -result {*: no sizes}

test sizes-parse-command {a command in place of a value fails} -body {
    bss::sizes::parse {set size(w_switch_um) [exec true]} text
} -returnCodes error -match glob -result {text:1: garbled size line*}

test sizes-parse-exponent {a value in exponent form reads} -body {
    bss::sizes::parse "set size(r1_ohm) 1.5e5\n" text
} -result {r1_ohm 1.5e5}

test sizes-require-missing {a size that a generator needs but the file lacks fails} -body {
    bss::sizes::require [dict create w_switch_um 2200] {w_switch_um n_clamp} "the test sizes"
} -returnCodes error -result {the test sizes has no size 'n_clamp'}

cleanupTests
