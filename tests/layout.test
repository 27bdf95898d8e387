source [file join [file dirname [info script]] common.tcl]

test fingers-even {2200 um over 22 fingers is 100 um} -body {
    bss::layout::finger_width 2200 22 0.005
} -result 100

test fingers-on-grid {a finger width with three decimals on the grid reads} -body {
    bss::layout::finger_width 2200.11 22 0.005
} -result 100.005

test fingers-width-off-grid {a width one grid step off the finger grid fails} -body {
    bss::layout::finger_width 2200.005 22 0.005
} -returnCodes error -match glob -result {width 2200.005 um over 22 fingers gives * off the 0.005 um grid}

test fingers-total-off-grid {a total width off the grid fails} -body {
    bss::layout::finger_width 2200.001 22 0.005
} -returnCodes error -result {width 2200.001 um is off the 0.005 um grid}

test fingers-at-minimum {a finger exactly at the minimum passes} -body {
    bss::layout::finger_width 440 22 0.005 20 1000
} -result 20

test fingers-below-minimum {a finger one grid step under the minimum fails} -body {
    bss::layout::finger_width 439.89 22 0.005 20 1000
} -returnCodes error -result {finger width 19.995 um lies outside 20 to 1000 um}

test fingers-above-maximum {a finger one grid step over the maximum fails} -body {
    bss::layout::finger_width 1000.005 1 0.005 20 1000
} -returnCodes error -result {finger width 1000.005 um lies outside 20 to 1000 um}

test fingers-zero {no fingers fails} -body {
    bss::layout::finger_width 2200 0 0.005
} -returnCodes error -result {finger count '0' is not a positive whole number}

test fingers-garbled-width {a width that is not a number fails} -body {
    bss::layout::finger_width 22OO 22 0.005
} -returnCodes error -result {width '22OO' is not a positive number}

test fingers-fractional-count {a fractional finger count fails} -body {
    bss::layout::finger_width 2200 22.5 0.005
} -returnCodes error -result {finger count '22.5' is not a positive whole number}

cleanupTests
