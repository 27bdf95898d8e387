source [file join [file dirname [info script]] common.tcl]

test netlist-numbers {a netlist of numbers passes and counts its devices} -body {
    bss::netlist::check_numbers [case_file netlists numbers.spice]
} -result 2

test netlist-failed-lookup {a '?' from a failed tcleval fails} -body {
    bss::netlist::check_numbers [case_file netlists failed_lookup.spice]
} -returnCodes error -match glob -result {*failed_lookup.spice: card 4 holds an unresolved value: *L=?*}

test netlist-unsubstituted {a tcleval left in a card fails} -body {
    bss::netlist::check_numbers [case_file netlists unsubstituted.spice]
} -returnCodes error -match glob -result {*card 4 holds an unresolved value*}

test netlist-expression {a quoted expression fails} -body {
    bss::netlist::check_numbers [case_file netlists expression.spice]
} -returnCodes error -match glob -result {*card 4 holds an unresolved value*}

test netlist-word {a value that is a word fails} -body {
    bss::netlist::check_numbers [case_file netlists word_value.spice]
} -returnCodes error -match glob -result {*card 4 gives nf the value 'twenty', not a number}

test netlist-no-devices {a netlist without devices fails} -body {
    bss::netlist::check_numbers [case_file netlists no_devices.spice]
} -returnCodes error -match glob -result {netlist * holds no device}

test netlist-missing {a missing netlist fails} -body {
    bss::netlist::check_numbers [case_file netlists absent.spice]
} -returnCodes error -match glob -result {netlist * is missing}

cleanupTests
