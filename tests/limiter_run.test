source [file join [file dirname [info script]] common.tcl]

# The limiter bench on the mux2 schematic at ff, 125 C, VC 5.5 V and a 4.5 V
# rail, the case of the highest settled gate, and on a copy of the netlist
# whose limiter shunt is cut from its stack. Two ngspice runs of a few seconds.

set netlist [file join $::bss::root build sky130 netlist mux2.spice]

# Runs the limiter deck on NETLIST and returns its figures as a dict.
proc limiter_figures {name netlist} {
    set text [run_deck limiter limiter_$name ff 125 "vdd=3.6 vc=5.5 vrail=4.5" $netlist]
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(limiter_\w+) = (\S+)$} $text] {
        dict lappend figures $name $value
    }
    return $figures
}

# a copy of the netlist whose shunt drain is moved to a net of its own
proc netlist_without_shunt {netlist} {
    set file [open $netlist]
    set text [read $file]
    close $file
    if {![regsub -line {^(XMS) K3 } $text {\1 OPEN } text]} {
        error "the netlist has no limiter shunt XMS on K3"
    }
    set copy [file join [temporaryDirectory] mux2_without_shunt.spice]
    set file [open $copy w]
    puts -nonewline $file $text
    close $file
    return $copy
}

# the plateau of the limiter's hand calculation at a corner, temperature and VC
proc hand_plateau {corner temp vc} {
    set text [exec [info nameofexecutable] [file join $::bss::root doc limiter_hand.tcl]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s|]+} $line]
        if {[lrange $words 0 2] eq [list $corner $temp $vc]} {
            return [lindex $words 13]
        }
    }
    error "the hand calculation printed no row for $corner $temp $vc"
}

set with [limiter_figures with $netlist]
set without [limiter_figures without [netlist_without_shunt $netlist]]

test limiter-run-figures {the bench prints one gate peak, one drop and one load current} -body {
    lmap name {limiter_gate_v limiter_drop_v limiter_load_ua} {llength [dict get $with $name]}
} -result {1 1 1}

# The row limiter_gate judges the figure against the gate limit. This case
# shows only that the figure reads the limiter: without its shunt the same
# sweep takes the gate past that limit.
test limiter-run-cut-shunt {without its shunt the gate rises past the gate limit} -body {
    expr {[dict get $without limiter_gate_v] > 5.5}
} -result 1

# The plateau where the shunt's exponential rise with the mismatch meets the
# headroom device's rise with its current (the note Gate limiter of the SKY130
# driver, section Hand calculation). MI's gate is on Pn, so the hand value
# takes the bias tap at the clamp voltage of the reference chain and the
# follower. It leaves out the shunt's body effect and reads MI's drive no
# lower than the 1.0 V at which the driver fit starts.
test limiter-run-plateau-hand {the gate peak lies within 0.9 to 1.05 times the hand plateau} -body {
    set ratio [expr {[dict get $with limiter_gate_v] / [hand_plateau ff 125 5.5]}]
    expr {$ratio >= 0.9 && $ratio <= 1.05 ? "within" : "ratio $ratio"}
} -result within

# The load current and the drop are the limiter's own, so with the shunt cut
# both fall to what the headroom device alone gives.
test limiter-run-load-sense {the limiter takes more BOOT current at the 50 mA drop than the copy without its shunt} -body {
    expr {[dict get $with limiter_load_ua] > [dict get $without limiter_load_ua] + 1.0}
} -result 1

test limiter-run-missing-netlist {a missing netlist stops the bench} -body {
    limiter_figures missing [file join [temporaryDirectory] nothing.spice]
} -returnCodes error -match glob -result {the netlist * is missing; run make netlists first}

foreach name {with without missing} {
    file delete -force [file join [temporaryDirectory] limiter_$name]
}
file delete -force [file join [temporaryDirectory] mux2_without_shunt.spice]
cleanupTests
