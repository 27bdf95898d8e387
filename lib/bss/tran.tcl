namespace eval bss::tran {
    # The switching sequence, in seconds. Every source rises from 0 V in the
    # first microsecond, so the transient starts with uic from every node at
    # 0 V and needs no operating point (Design review, row 4.3).
    variable times {
        ramp 1e-6
        soa_from 1.5e-6
        en_on 2.0e-6
        sel_up 2.5e-6
        sel_down 3.0e-6
        en_off 3.3e-6
        stop 3.6e-6
        edge 1e-9
        current_ramp 10e-9
    }

    # 50 mA through the selected channel, each way, inside its on phase
    variable load_ohm 100
    variable pair_current_a 0.05
}

# The channels of a mux2, found from the netlist's devices whatever their
# names: a switch is an nfet with a channel terminal on OUTn, its gate is Gn,
# the driver pfet has a channel terminal on Gn and its gate is Pn.
proc bss::tran::roles {devices soa outputs} {
    set roles [dict create]
    foreach output $outputs {
        set gates {}
        foreach device $devices {
            set entry [dict get $soa [dict get $device model]]
            if {[dict get $entry kind] ne "nfet"} {
                continue
            }
            lassign [dict get $device nodes] d g s b
            if {$output in [list $d $s]} {
                lappend gates $g
            }
        }
        set gates [lsort -unique $gates]
        if {[llength $gates] != 1} {
            error "expected one switch gate on $output, found [llength $gates] ([join $gates {, }])"
        }
        set gate [lindex $gates 0]

        set drivers {}
        set pn {}
        foreach device $devices {
            set entry [dict get $soa [dict get $device model]]
            if {[dict get $entry kind] ne "pfet"} {
                continue
            }
            lassign [dict get $device nodes] d g s b
            if {$gate in [list $d $s]} {
                lappend drivers [dict get $device path]
                lappend pn $g
            }
        }
        set pn [lsort -unique $pn]
        if {[llength $pn] != 1} {
            error "expected one driver gate on the pfets that drive $gate, found [llength $pn]"
        }
        dict set roles $output [dict create gate $gate drivers $drivers pn [lindex $pn 0]]
    }
    return $roles
}

proc bss::tran::time {name} {
    variable times
    return [dict get $times $name]
}

# piecewise-linear text from a list of time and value pairs
proc bss::tran::pwl {points} {
    return "pwl([join $points { }])"
}

# The deck of the switching sequence. Returns {text vectors}, where vectors
# are the names that the deck writes, in the order of the data file's
# columns after time.
proc bss::tran::deck {header netlist top ports devices soa roles data} {
    variable load_ohm
    variable pair_current_a
    set edge [time edge]
    set ramp [time ramp]
    set step [time current_ramp]

    set lines [list "* tran bench of $top" ".include $header" ".include $netlist" ""]
    lappend lines "xdut [join $ports] $top"
    lappend lines "vboot boot com [pwl [list 0 0 $ramp {{vc}}]]"
    lappend lines "rload com 0 $load_ohm"
    lappend lines "vout0 out0 0 [pwl [list 0 0 $ramp {{vrail}}]]"
    lappend lines "vout1 out1 0 [pwl [list 0 0 $ramp {{vrail}}]]"
    lappend lines "vvdd vdd 0 [pwl [list 0 0 $ramp {{vdd}}]]"

    set on [time en_on]
    set off [time en_off]
    lappend lines "ven en 0 [pwl [list 0 0 $on 0 [expr {$on + $edge}] {{vdd}} $off {{vdd}} [expr {$off + $edge}] 0]]"
    set up [time sel_up]
    set down [time sel_down]
    lappend lines "vsel sel 0 [pwl [list 0 0 $up 0 [expr {$up + $edge}] {{vdd}} $down {{vdd}} [expr {$down + $edge}] 0]]"

    # 50 mA from COM to OUTn and then back, on top of what the load draws
    set points [list 0 0]
    foreach start [list $on $up] {
        set into "{vrail / $load_ohm + $pair_current_a}"
        set back "{vrail / $load_ohm - $pair_current_a}"
        foreach {offset value} [list 200e-9 $into 300e-9 $back 400e-9 0] {
            set at [expr {$start + $offset}]
            lappend points $at [lindex $points end] [expr {$at + $step}] $value
        }
    }
    lappend lines "icom 0 com [pwl $points]"

    # every terminal of every device, and the currents that the table limits
    set vectors {v(com) v(boot) v(en) v(sel) i(vout0) i(vout1)}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {$node ne "0"} {
                lappend vectors v($node)
            }
        }
        set entry [dict get $soa [dict get $device model]]
        if {[dict exists $entry current_ua_per_um]} {
            if {[dict get $entry current_probe] eq ""} {
                error "the table limits the current of [dict get $device model] but names no probe for it"
            }
            lappend vectors [format [dict get $entry current_probe] [dict get $device path]]
        }
    }
    set vectors [lsort -unique $vectors]

    # With the trapezoidal rule some mismatch samples rang at the step of
    # the forced current and the time step shrank until the run crawled.
    lappend lines "" ".option method=gear"
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "save [join $vectors]"
    lappend lines "tran 0.1n [time stop] 0 1n uic"
    lappend lines "wrdata $data [join $vectors]"
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $vectors]
}

# Columns of a data file that wrdata wrote: time first, then one for each
# vector. Returns a list of lists.
proc bss::tran::read_columns {path count} {
    if {![file readable $path]} {
        error "ngspice wrote no [file tail $path]"
    }
    set file [open $path]
    gets $file
    set columns [lrepeat [expr {$count + 1}] {}]
    set lineno 1
    while {[gets $file line] >= 0} {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $count + 1} {
            error "[file tail $path]:$lineno: [llength $words] values where [expr {$count + 1}] were expected"
        }
        set index 0
        foreach word $words {
            if {![string is double -strict $word]} {
                error "[file tail $path]:$lineno: '$word' is not a number"
            }
            lset columns $index end+1 $word
            incr index
        }
    }
    close $file
    if {[llength [lindex $columns 0]] < 2} {
        error "[file tail $path] holds no time points"
    }
    return $columns
}

proc bss::tran::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "no value at [expr {$at * 1e9}] ns, outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# The first time at or after FROM and before UNTIL when VALUES cross LEVEL
# going up (rise) or down (fall), interpolated.
proc bss::tran::crossing {times values level sense from until} {
    if {$sense ni {rise fall}} {
        error "sense is rise or fall, not '$sense'"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 < $from} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        if {$t0 > $until} {
            break
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level)
                || ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            set at [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$at >= $from} {
                return $at
            }
        }
    }
    error "no [expr {$sense eq "rise" ? "rising" : "falling"}] crossing of $level between [expr {$from * 1e9}] and [expr {$until * 1e9}] ns"
}

# t90 in ns: from the edge of CONTROL through half of VDD to GATE crossing 90 %
# of its swing, which runs from just before the edge to just before SETTLED.
proc bss::tran::t90 {times control gate vdd sense edge settled} {
    set start [value_at $times $gate [expr {$edge - 5e-9}]]
    set end [value_at $times $gate [expr {$settled - 10e-9}]]
    if {$end - $start < 0.5} {
        error "the gate rises by only [format %.3f [expr {$end - $start}]] V after the edge at [expr {$edge * 1e9}] ns"
    }
    set crossed [crossing $times $control [expr {$vdd / 2.0}] $sense [expr {$edge - 1e-9}] $settled]
    set ninety [crossing $times $gate [expr {$start + 0.9 * ($end - $start)}] rise $crossed $settled]
    return [expr {($ninety - $crossed) * 1e9}]
}

# bbm in ns: from the outgoing channel's current falling through 10 % of its
# on value to the incoming channel's current rising through 10 % of its own.
# An overlap gives a negative value.
proc bss::tran::bbm {times outgoing incoming edge settled} {
    set before [value_at $times $outgoing [expr {$edge - 10e-9}]]
    set after [value_at $times $incoming [expr {$settled - 10e-9}]]
    foreach {name value} [list outgoing $before incoming $after] {
        if {abs($value) < 1e-4} {
            error "the $name channel carries only [format %.3g [expr {$value * 1e3}]] mA, too little to time"
        }
    }
    set falling [expr {$before > 0 ? "fall" : "rise"}]
    set rising [expr {$after > 0 ? "rise" : "fall"}]
    set out [crossing $times $outgoing [expr {0.1 * $before}] $falling $edge $settled]
    set in [crossing $times $incoming [expr {0.1 * $after}] $rising $edge $settled]
    return [expr {($in - $out) * 1e9}]
}

# The least margin of any device over the run from FROM on, as
# {margin device model pair time}. COLUMN returns the data of a vector.
proc bss::tran::soa_margin {times devices soa column from} {
    set first 0
    while {$first < [llength $times] && [lindex $times $first] < $from} {
        incr first
    }
    if {$first >= [llength $times]} {
        error "the run ends before [expr {$from * 1e9}] ns"
    }
    set least ""
    foreach device $devices {
        set model [dict get $device model]
        set entry [dict get $soa $model]
        set path [dict get $device path]
        set series {}
        foreach terminal [dict get $entry terminals] node [dict get $device nodes] {
            if {$node eq "0"} {
                lappend series $terminal {}
            } else {
                lappend series $terminal [{*}$column v($node)]
            }
        }
        set current {}
        set width ""
        if {[dict exists $entry current_ua_per_um]} {
            set current [{*}$column [format [dict get $entry current_probe] $path]]
            set width [bss::soa::width_um $entry [dict get $device params]]
        }
        for {set index $first} {$index < [llength $times]} {incr index} {
            set volts [dict create]
            foreach {terminal values} $series {
                dict set volts $terminal [expr {$values eq "" ? 0.0 : [lindex $values $index]}]
            }
            set here [expr {$current eq "" ? "" : [lindex $current $index]}]
            lassign [bss::soa::margin $entry $volts $here $width] value pair
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $path $model $pair [lindex $times $index]]
            }
        }
    }
    return $least
}
