source [file join [file dirname [info script]] common.tcl]

# The frame of the dc bench without ngspice: the figures that a log holds
# and the check that each has settled.

# a deck that echoes NUMBER cases
proc deck_of {number} {
    set lines {}
    for {set index 0} {$index < $number} {incr index} {
        lappend lines "echo \"case: case $index\""
    }
    join $lines \n
}

# a log of one figure NAME read as EARLIER and then VALUE
proc log_of {name value earlier} {
    return "case: one case\n$name = $value\nearlier: $earlier\n"
}

proc settled {name value earlier} {
    bss::dc::check [bss::dc::figures [log_of $name $value $earlier] [deck_of 1]]
    return settled
}

# reading a log

test dc-bench-figures {two cases give two figures with their earlier readings} -body {
    bss::dc::figures "noise\ncase: first\nron_ohm = 3.1\nearlier: 3.2\ncase: second\nioff_ua = 0.5\nearlier: 0.4\n" [deck_of 2]
} -result {{first ron_ohm 3.1 3.2} {second ioff_ua 0.5 0.4}}

test dc-bench-no-earlier {a figure without its earlier reading fails} -body {
    bss::dc::figures "case: first\nron_ohm = 3.1\ncase: second\nioff_ua = 0.5\nearlier: 0.4\n" [deck_of 2]
} -returnCodes error -result {line 3: ron_ohm of 'first' has no earlier reading}

test dc-bench-no-earlier-last {a last figure without its earlier reading fails} -body {
    bss::dc::figures "case: first\nron_ohm = 3.1\n" [deck_of 1]
} -returnCodes error -result {ron_ohm of 'first' has no earlier reading}

test dc-bench-no-case {a figure before any case line fails} -body {
    bss::dc::figures "ron_ohm = 3.1\nearlier: 3.1\n" [deck_of 1]
} -returnCodes error -result {line 1: ron_ohm comes before any case line}

test dc-bench-garbled {a figure that is not a number fails} -body {
    bss::dc::figures [log_of ioff_ua nan 0.1] [deck_of 1]
} -returnCodes error -result {line 2: ioff_ua of 'one case' is 'nan', not a number}

test dc-bench-infinite {a figure that ngspice wrote as inf fails} -body {
    bss::dc::figures [log_of ioff_ua -inf 0.1] [deck_of 1]
} -returnCodes error -result {line 2: ioff_ua of 'one case' is '-inf', not a number}

test dc-bench-garbled-earlier {an earlier reading that is not a number fails} -body {
    bss::dc::figures [log_of ioff_ua 0.1 x] [deck_of 1]
} -returnCodes error -result {line 3: the earlier reading of ioff_ua of 'one case' is 'x', not a number}

test dc-bench-stray-earlier {an earlier reading that follows no figure fails} -body {
    bss::dc::figures "case: first\nearlier: 3.1\n" [deck_of 1]
} -returnCodes error -result {line 2: an earlier reading follows no figure}

test dc-bench-count {a log with fewer figures than the deck has cases fails} -body {
    bss::dc::figures [log_of ron_ohm 3.1 3.1] [deck_of 2]
} -returnCodes error -result {the run printed 1 figures where the deck names 2 cases}

test dc-bench-empty {an empty log fails} -body {
    bss::dc::figures "" [deck_of 30]
} -returnCodes error -result {the run printed 0 figures where the deck names 30 cases}

# settling, a case on each side of each limit and both signs of the move

test dc-bench-ron-within {an on-resistance that moved by 0.99e-4 of itself has settled} -body {
    settled ron_ohm 3.0 [expr {3.0 * (1 - 0.99e-4)}]
} -result settled

test dc-bench-ron-past {an on-resistance that moved by 1.01e-4 of itself has not settled} -body {
    settled ron_ohm 3.0 [expr {3.0 * (1 + 1.01e-4)}]
} -returnCodes error -match glob -result {ron_ohm of 'one case' has not settled: it moved from 3.0003* to 3.0 between its two readings*}

test dc-bench-iboot-within {a BOOT current that moved by 0.99 nA has settled} -body {
    settled iboot_ua 30.0 30.00099
} -result settled

test dc-bench-iboot-past {a BOOT current that moved by 1.01 nA has not settled} -body {
    settled iboot_ua 30.0 29.99899
} -returnCodes error -match glob -result {iboot_ua of 'one case' has not settled*}

test dc-bench-ioff-within {an off current that moved by 0.49 nA has settled} -body {
    settled ioff_ua 0.8 0.80049
} -result settled

test dc-bench-ioff-past {an off current that moved by 0.51 nA has not settled} -body {
    settled ioff_ua 0.8 0.79949
} -returnCodes error -match glob -result {ioff_ua of 'one case' has not settled*}

test dc-bench-other-figure {a line of another name is not a figure of the bench} -body {
    bss::dc::figures "m_com = 4.6\ncase: first\nron_ohm = 3.1\nearlier: 3.1\n" [deck_of 1]
} -result {{first ron_ohm 3.1 3.1}}

# the deck

test dc-bench-deck {the deck includes the header and the netlist in place of the body's title} -body {
    split [bss::dc::deck /run/header.spice /run/mux2.spice "title\n.end"] \n
} -result {{* dc bench of mux2} {.include /run/header.spice} {.include /run/mux2.spice} .end {}}

test dc-bench-deck-cases {the committed deck echoes 30 cases} -body {
    regexp -all -line {^echo "case: } [bss::dc::deck h n]
} -result 30

cleanupTests
