source [file join [file dirname [info script]] common.tcl]

# The committed fits against the hand values of the note Hand values of the
# device fits. A factor of 2 or a swapped sign lies far outside 25 %.

proc fits_of {kit} {
    return [bss::fit::load [file join $::bss::root fits $kit.tcl] $kit]
}

proc agree {fitted hand limit} {
    set ratio [expr {$fitted / double($hand)}]
    if {abs($ratio - 1) <= $limit} {
        return agree
    }
    return "fit $fitted against hand $hand"
}

# section Switch on-resistance
test fit-hand-ron-sky130 {sky130 Ron*W at ss, 125 C, VGS 4.5 V and the source at 4.5 V is within 25 % of 2939 ohm um} -body {
    agree [bss::fit::ron_ohm_um [fits_of sky130] ss 125 4.5 4.5] 2939 0.25
} -result agree

test fit-hand-ron-sg13g2 {sg13g2 Ron*W at ss, 125 C, VGS 3.0 V and the source at 3.3 V is within 25 % of 3673 ohm um} -body {
    agree [bss::fit::ron_ohm_um [fits_of sg13g2] ss 125 3.0 3.3] 3673 0.25
} -result agree

# section Gate voltage of the diode-connected device
test fit-hand-diode-sky130 {sky130 diode VGS at 10 uA, tt, is within 25 % of 1.052 V at -40 C and 0.937 V at 125 C} -body {
    set fits [fits_of sky130]
    list [agree [bss::fit::diode_v $fits tt -40 1e-5] 1.052 0.25] [agree [bss::fit::diode_v $fits tt 125 1e-5] 0.937 0.25]
} -result {agree agree}

test fit-hand-diode-sg13g2 {sg13g2 diode VGS at 10 uA, tt, is within 25 % of 0.860 V at -40 C and 0.770 V at 125 C} -body {
    set fits [fits_of sg13g2]
    list [agree [bss::fit::diode_v $fits tt -40 1e-5] 0.860 0.25] [agree [bss::fit::diode_v $fits tt 125 1e-5] 0.770 0.25]
} -result {agree agree}

test fit-hand-diode-sense {the diode voltage falls from -40 C to 125 C at 10 uA on both kits, as the hand values do} -body {
    lmap kit {sky130 sg13g2} {
        set fits [fits_of $kit]
        expr {[bss::fit::diode_v $fits tt -40 1e-5] > [bss::fit::diode_v $fits tt 125 1e-5]}
    }
} -result {1 1}

# section Resistor sheet and head resistance
test fit-hand-resistor-sky130 {sky130 res_xhigh_po at 1.41 um, tt, 27 C: sheet within 25 % of 2072 ohm and head within 25 % of 24.5 ohm} -body {
    set fits [fits_of sky130]
    list [agree [lindex [bss::fit::table $fits sheet_ohm tt 27] 2] 2072 0.25] \
        [agree [lindex [bss::fit::table $fits head_ohm tt 27] 2] 24.5 0.25]
} -result {agree agree}

test fit-hand-resistor-sg13g2 {sg13g2 rhigh at 1 um, tt, 27 C: sheet within 25 % of 1417 ohm and head within 25 % of 80 ohm} -body {
    set fits [fits_of sg13g2]
    list [agree [lindex [bss::fit::table $fits sheet_ohm tt 27] 1] 1417 0.25] \
        [agree [lindex [bss::fit::table $fits head_ohm tt 27] 1] 80 0.25]
} -result {agree agree}

test fit-hand-agree-limit {a fit just past 25 % from its hand value does not agree} -body {
    list [agree 125.1 100 0.25] [agree 74.9 100 0.25] [agree 125.0 100 0.25]
} -result {{fit 125.1 against hand 100} {fit 74.9 against hand 100} agree}

cleanupTests
