namespace eval bss::dc {
    # how far a figure may move between its two readings, as a fraction of
    # the figure or in its own unit
    variable settle {
        ron_ohm {fraction 1e-4}
        iboot_ua {absolute 1e-3}
        ioff_ua {absolute 5e-4}
    }
}

# a finite number, where Tcl would also take nan and inf
proc bss::dc::number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value)}} size] && $size < 1e300}]
}

# The deck of the dc bench: the body of benches/dc.spice after its title,
# with the header and netlist that signoff hands the bench.
proc bss::dc::deck {header netlist {body ""}} {
    if {$body eq ""} {
        set path [file join $::bss::root benches dc.spice]
        set file [open $path]
        set body [read $file]
        close $file
    }
    set lines [lrange [split $body \n] 1 end]
    return "[join [concat [list "* dc bench of mux2" ".include $header" ".include $netlist"] $lines] \n]\n"
}

# The figures that the deck printed, as a list of {case name value
# earlier}. Every figure must follow a case line and be followed by its
# earlier reading, and the deck must print one figure for each case that it
# echoes.
proc bss::dc::figures {log deck} {
    variable settle
    set expected [regexp -all -line {^echo "case: } $deck]
    set found {}
    set case ""
    set pending ""
    set lineno 0
    foreach line [split $log \n] {
        incr lineno
        if {[regexp {^case: (.*)$} $line -> text]} {
            if {$pending ne ""} {
                error "line $lineno: [lindex $pending 1] of '[lindex $pending 0]' has no earlier reading"
            }
            set case $text
        } elseif {[regexp {^(\w+) = (.*)$} $line -> name value] && [dict exists $settle $name]} {
            if {$pending ne ""} {
                error "line $lineno: [lindex $pending 1] of '[lindex $pending 0]' has no earlier reading"
            }
            if {$case eq ""} {
                error "line $lineno: $name comes before any case line"
            }
            if {![number $value]} {
                error "line $lineno: $name of '$case' is '$value', not a number"
            }
            set pending [list $case $name $value]
            set case ""
        } elseif {[regexp {^earlier: (.*)$} $line -> value]} {
            if {$pending eq ""} {
                error "line $lineno: an earlier reading follows no figure"
            }
            if {![number $value]} {
                error "line $lineno: the earlier reading of [lindex $pending 1] of '[lindex $pending 0]' is '$value', not a number"
            }
            lappend found [list {*}$pending $value]
            set pending ""
        }
    }
    if {$pending ne ""} {
        error "[lindex $pending 1] of '[lindex $pending 0]' has no earlier reading"
    }
    if {[llength $found] != $expected} {
        error "the run printed [llength $found] figures where the deck names $expected cases"
    }
    return $found
}

# Refuses a figure that moved between its two readings by more than the
# settle limit of its kind.
proc bss::dc::check {figures} {
    variable settle
    foreach figure $figures {
        lassign $figure case name value earlier
        lassign [dict get $settle $name] kind limit
        set moved [expr {abs($value - $earlier)}]
        set allowed [expr {$kind eq "fraction" ? $limit * abs($value) : $limit}]
        if {$moved > $allowed} {
            error "$name of '$case' has not settled: it moved from $earlier to $value between its two readings, more than [format %.3g $allowed]"
        }
    }
}

# The bench: one ngspice run of the deck on one thread, then the figures
# of every case, each once it has settled.
proc bss::dc::bench {argv} {
    if {[catch {
        set inputs [bss::tran::inputs $argv "tclsh benches/dc.tcl KIT"]
        set folder [dict get $inputs folder]
        set deck [deck [dict get $inputs header] [dict get $inputs netlist]]
        set seconds [bss::tran::simulate $folder dc $deck]
        set file [open [file join $folder dc.log]]
        set log [read $file]
        close $file
        set figures [figures $log $deck]
        check $figures
    } message]} {
        puts stderr "dc bench: $message"
        exit 1
    }
    set lines [list "case: one ngspice run, [format %.1f $seconds] s on one thread"]
    foreach figure $figures {
        lassign $figure case name value
        lappend lines "case: $case" "$name = $value"
    }
    puts [join $lines \n]
}
