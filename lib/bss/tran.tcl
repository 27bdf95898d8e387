namespace eval bss::tran {
    # The switching sequence at each end of the COM load, in seconds. Every
    # source rises from 0 V in the first microsecond, so the transient starts
    # with uic from every node at 0 V and needs no operating point (Design
    # review, row 5.3). The forced current steps at the offsets in current,
    # after EN rises and again after SEL rises. Each phase ends only once COM
    # has stayed within 1 % of the rail over its last settle.
    #
    # EN rises 11 us after the supplies, once the driver's clamp reference
    # has settled, as the datasheet requires. With 100 nF, a bench-side
    # switch of 1 ohm holds COM at the rail until 2 ns before EN rises,
    # because an enable into a discharged capacitor is a rail step, whose
    # length the capacitor sets and the step bench judges. 100 ohm alone
    # would take about 50 us to discharge COM after EN falls, so a second
    # switch of 1 ohm pulls COM to 0 V from lowside after EN falls, as the
    # converter's low-side switch does. At the capacitive end a step limit of
    # 1 ns took 33 to 36 s of ngspice, against about 8 s with 5 ns.
    variable ends {
        resistive {
            text "COM load 100 ohm"
            farad 0
            ramp 1e-6
            soa_from 11.5e-6
            en_on 12.0e-6
            sel_up 12.5e-6
            sel_down 13.0e-6
            en_off 13.3e-6
            stop 13.6e-6
            current {200e-9 300e-9 400e-9}
            precharge ""
            lowside ""
            maximum 5e-9
            settle 50e-9
        }
        capacitive {
            text "COM load 100 ohm and 100 nF"
            farad 100e-9
            ramp 1e-6
            soa_from 11.5e-6
            en_on 12.0e-6
            sel_up 20.0e-6
            sel_down 28.0e-6
            en_off 29.0e-6
            stop 30.5e-6
            current {3.5e-6 5.0e-6 6.5e-6}
            precharge 2e-9
            lowside 100e-9
            maximum 5e-9
            settle 500e-9
        }
    }
    variable edge 1e-9
    variable current_ramp 10e-9

    # 50 mA through the selected channel, each way, inside its on phase
    variable load_ohm 100
    variable pair_current_a 0.05

    # the bench-side low-side switch and the settling bound of every phase
    variable lowside_ohm 1.0
    variable settle_fraction 0.01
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

proc bss::tran::end {end name} {
    variable ends
    if {![dict exists $ends $end]} {
        error "the tran bench has no end '$end'; its ends are [join [dict keys $ends] {, }]"
    }
    return [dict get $ends $end $name]
}

# piecewise-linear text from a list of time and value pairs
proc bss::tran::pwl {points} {
    return "pwl([join $points { }])"
}

# The phases of an end's sequence in order, as a list of {text until target}:
# each phase ends at until, and target is the voltage that COM must reach by
# then, or empty where COM need only have stopped moving.
proc bss::tran::phases {end} {
    set on [end $end en_on]
    set up [end $end sel_up]
    lassign [end $end current] into back off
    set phases [list [list "before EN rises" $on [expr {[end $end precharge] eq "" ? 0 : ""}]]]
    foreach {start output text} [list $on OUT0 "EN rising, channel 0 turning on" $up OUT1 "SEL rising, channel 1 turning on"] {
        lappend phases [list $text [expr {$start + $into}] ""]
        lappend phases [list "50 mA from COM to $output" [expr {$start + $back}] ""]
        lappend phases [list "50 mA from $output to COM" [expr {$start + $off}] ""]
        set next [expr {$output eq "OUT0" ? $up : [end $end sel_down]}]
        lappend phases [list "[string map {OUT channel\ } $output] on without forced current" $next ""]
    }
    lappend phases [list "SEL falling, channel 0 turning on" [end $end en_off] ""]
    lappend phases [list "EN falling, COM pulled to 0 V" [end $end stop] 0]

    # each phase must end after the one before it
    set previous [end $end soa_from]
    foreach phase $phases {
        lassign $phase text until
        if {$until <= $previous} {
            error "the sequence of the end '$end' is out of order: '$text' ends at [format %.1f [expr {$until * 1e9}]] ns, not after [format %.1f [expr {$previous * 1e9}]] ns"
        }
        set previous $until
    }
    return $phases
}

# The deck of the switching sequence at END. Returns {text vectors}, where
# vectors are the names that the deck writes, in the order of the data
# file's columns after time.
proc bss::tran::deck {header netlist top ports devices soa roles data end} {
    variable load_ohm
    variable pair_current_a
    variable lowside_ohm
    variable edge
    variable current_ramp
    set ramp [end $end ramp]
    set farad [end $end farad]

    set lines [list "* tran bench of $top, [end $end text]" ".include $header" ".include $netlist" ""]
    lappend lines "xdut [join $ports] $top"
    lappend lines "vboot boot com [pwl [list 0 0 $ramp {{vc}}]]"
    lappend lines "rload com 0 $load_ohm"
    if {$farad > 0} {
        lappend lines "ccom com 0 $farad"
    }
    lappend lines "vout0 out0 0 [pwl [list 0 0 $ramp {{vrail}}]]"
    lappend lines "vout1 out1 0 [pwl [list 0 0 $ramp {{vrail}}]]"
    lappend lines "vvdd vdd 0 [pwl [list 0 0 $ramp {{vdd}}]]"

    set on [end $end en_on]
    set off [end $end en_off]
    lappend lines "ven en 0 [pwl [list 0 0 $on 0 [expr {$on + $edge}] {{vdd}} $off {{vdd}} [expr {$off + $edge}] 0]]"
    set up [end $end sel_up]
    set down [end $end sel_down]
    lappend lines "vsel sel 0 [pwl [list 0 0 $up 0 [expr {$up + $edge}] {{vdd}} $down {{vdd}} [expr {$down + $edge}] 0]]"

    # the precharge of COM to the rail through OUT0's source
    set lead [end $end precharge]
    if {$lead ne ""} {
        set open [expr {$on - $lead}]
        set siemens [expr {1.0 / $lowside_ohm}]
        lappend lines "vprecharge precharge 0 [pwl [list 0 $siemens $open $siemens [expr {$open + $edge}] 0]]"
        lappend lines "bprecharge com out0 i=(v(com)-v(out0))*v(precharge)"
    }

    # the converter's low-side switch, a conductance from COM to VSS
    set delay [end $end lowside]
    if {$delay ne ""} {
        set close [expr {$off + $delay}]
        set siemens [expr {1.0 / $lowside_ohm}]
        lappend lines "vlowside lowside 0 [pwl [list 0 0 $close 0 [expr {$close + $edge}] $siemens]]"
        lappend lines "blowside com 0 i=v(com)*v(lowside)"
    }

    # 50 mA from COM to OUTn and then back, on top of what the load draws
    set points [list 0 0]
    foreach start [list $on $up] {
        set into "{vrail / $load_ohm + $pair_current_a}"
        set back "{vrail / $load_ohm - $pair_current_a}"
        foreach offset [end $end current] value [list $into $back 0] {
            set at [expr {$start + $offset}]
            lappend points $at [lindex $points end] [expr {$at + $current_ramp}] $value
        }
    }
    lappend lines "icom 0 com [pwl $points]"

    # every terminal of every device, and the currents that the table limits
    set circuit [dict create soa $soa devices $devices]
    set vectors [concat {v(com) v(boot) v(en) v(sel) v(out0) i(vout0) i(vout1) i(vboot)} [soa_vectors $circuit]]
    lassign [control $vectors [end $end stop] [end $end maximum] $data [expr {[end $end soa_from] - 0.5e-6}]] tail vectors
    lappend lines {*}$tail
    return [list "[join $lines \n]\n" $vectors]
}

# Columns of a data file that wrdata wrote: time first, then one for each
# vector. Returns a list of lists.
proc bss::tran::read_columns {path count} {
    if {![file readable $path]} {
        error "ngspice wrote no [file tail $path]"
    }
    set file [open $path]
    set text [read $file]
    close $file

    # rows of plain numbers, each a Tcl list
    set rows {}
    set numbers {}
    set lineno 1
    foreach line [lrange [split $text \n] 1 end] {
        incr lineno
        if {[string is space $line]} {
            continue
        }
        if {[catch {llength $line} size] || $size != $count + 1} {
            set size [llength [regexp -all -inline {\S+} $line]]
            error "[file tail $path]:$lineno: $size values where [expr {$count + 1}] were expected"
        }
        lappend rows $line
        lappend numbers $lineno
    }

    # one list for each column, each checked in one sum; a word that fails
    # the sum is then looked up for the message
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        set column [lmap row $rows {lindex $row $index}]
        if {[catch {::tcl::mathop::+ {*}$column}]} {
            foreach word $column lineno $numbers {
                if {![string is double -strict $word] || [catch {::tcl::mathop::+ $word}]} {
                    error "[file tail $path]:$lineno: '$word' is not a number"
                }
            }
        }
        lappend columns $column
    }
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
# {margin device model pair time}. COLUMN returns the data of a vector, and
# SKIP names the pairs that are left out, such as VBS for the body junctions.
proc bss::tran::soa_margin {times devices soa column from {skip {}}} {
    set first 0
    while {$first < [llength $times] && [lindex $times $first] < $from} {
        incr first
    }
    if {$first >= [llength $times]} {
        error "the run ends before [expr {$from * 1e9}] ns"
    }
    set count [llength $times]
    set least ""
    foreach device $devices {
        set model [dict get $device model]
        set entry [dict get $soa $model]
        set path [dict get $device path]
        set series {}
        foreach terminal [dict get $entry terminals] node [dict get $device nodes] {
            if {$node eq "0"} {
                dict set series $terminal {}
            } else {
                dict set series $terminal [{*}$column v($node)]
            }
        }
        set current {}
        set width ""
        if {[dict exists $entry current_ua_per_um]} {
            set current [{*}$column [format [dict get $entry current_probe] $path]]
            set width [bss::soa::width_um $entry [dict get $device params]]
        }
        set found [bss::soa::least $entry $series $count $first $current $width $skip]
        if {$found eq ""} {
            continue
        }
        lassign $found value pair index
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $path $model $pair [lindex $times $index]]
        }
    }
    if {$least eq "" && [llength $skip] == 0} {
        error "the run holds no device to judge"
    }
    if {$least eq ""} {
        error "no device has a pair left to judge once [join $skip {, }] is left out"
    }
    return $least
}

# The devices and channels of a mux2 netlist for a bench: a dict with soa,
# nets (the deck's nets for the ports, in order), devices and roles.
proc bss::tran::circuit {kit netlist {top mux2}} {
    set soa [bss::soa::load $kit]
    set file [open $netlist]
    set text [read $file]
    close $file
    set subckts [bss::spice::subckts [bss::spice::cards $text $netlist] $netlist]
    if {![dict exists $subckts $top]} {
        error "the netlist defines no subcircuit $top"
    }
    set ports [dict get $subckts $top ports]
    set expected {com out0 out1 boot en sel vdd vss}
    if {$ports ne $expected} {
        error "$top has the ports [join $ports], not [join $expected]"
    }
    set nets [lreplace $ports end end 0]
    set portmap [dict create]
    foreach port $ports net $nets {
        dict set portmap $port $net
    }
    set devices [flatten_checked $subckts $top $portmap $soa]
    set roles [roles $devices $soa {out0 out1}]
    return [dict create soa $soa nets $nets devices $devices roles $roles top $top]
}

proc bss::tran::flatten_checked {subckts top portmap soa} {
    set devices [bss::spice::flatten $subckts $top xdut $portmap [dict keys $soa]]
    foreach device $devices {
        bss::soa::check_length [dict get $soa [dict get $device model]] [dict get $device params] [dict get $device path]
    }
    return $devices
}

# Every vector that the safe-operating-area check needs.
proc bss::tran::soa_vectors {circuit} {
    set vectors {}
    set soa [dict get $circuit soa]
    foreach device [dict get $circuit devices] {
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
    return $vectors
}

# The control section that runs a transient from uic and writes VECTORS to
# DATA.
proc bss::tran::control {vectors stop maximum data {start 0}} {
    set vectors [lsort -unique $vectors]

    # Trapezoidal integration with xmu 0.45, a little below the plain rule's
    # 0.5, which damps it. Gear stopped on a time step too small with
    # wider drivers, and plain trap stopped one mismatch sample of the mux2
    # and rang point to point without decay after a step of the forced
    # current in another. With xmu such ringing dies away (the note SKY130
    # channel and mux2, section Solver of the command benches). A first step
    # of 0.1 ns stalled at 4 ps on a body diode of the logic.
    set lines [list "" ".option method=trap xmu=0.45" "" ".control" "set wr_singlescale" "set wr_vecnames"]
    lappend lines "save [join $vectors]"
    lappend lines "tran 1n $stop $start $maximum uic"
    lappend lines "wrdata $data [join $vectors]"
    lappend lines ".endc" ".end"
    return [list $lines $vectors]
}

# Runs DECK in FOLDER as NAME.spice on one thread and returns the seconds it
# took. A non-zero exit or an error line in the log is an error.
proc bss::tran::simulate {folder name deck} {
    set path [file join $folder $name.spice]
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
    set log [file join $folder $name.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.spice > $log 2>@1} message]
    cd $here
    set file [open $log]
    set text [read $file]
    close $file
    set errors [bss::fit::log_errors $text]
    if {$status != 0 || [llength $errors] > 0} {
        error "ngspice failed: [expr {[llength $errors] ? [lindex $errors 0] : $message}] (see $log)"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# A lookup of the data's vectors by name, as a command prefix.
proc bss::tran::columns {path vectors} {
    set columns [read_columns $path [llength $vectors]]
    set table [dict create time [lindex $columns 0]]
    set index 1
    foreach vector $vectors {
        dict set table $vector [lindex $columns $index]
        incr index
    }
    return [list apply {{table name} {
        if {![dict exists $table $name]} {
            error "the run wrote no $name"
        }
        return [dict get $table $name]
    }} $table]
}

# The charge in pC that flows over a window, from a current in amperes, by
# the trapezoid rule.
proc bss::tran::charge {times current from until} {
    if {$until <= $from} {
        error "the window from [expr {$from * 1e9}] ns to [expr {$until * 1e9}] ns is empty"
    }
    if {$from < [lindex $times 0] || $until > [lindex $times end]} {
        error "the window from [expr {$from * 1e9}] ns to [expr {$until * 1e9}] ns lies outside the run"
    }
    set total 0.0
    set previous_time $from
    set previous_value [value_at $times $current $from]
    foreach time $times value $current {
        if {$time <= $from} {
            continue
        }
        if {$time >= $until} {
            break
        }
        set total [expr {$total + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $current $until]
    set total [expr {$total + 0.5 * ($last + $previous_value) * ($until - $previous_time)}]
    return [expr {$total * 1e12}]
}

# The charge window of each select edge: from the edge to the next edge of
# SEL or EN, or to LENGTH after it, whichever comes first. EDGES is a list of
# {time kind}, with kind sel or en.
proc bss::tran::windows {edges length} {
    set edges [lsort -real -index 0 $edges]
    set windows {}
    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $edges $index] time kind
        if {$kind ni {sel en}} {
            error "an edge is of SEL or EN, not '$kind'"
        }
        if {$kind ne "sel"} {
            continue
        }
        set end [expr {$time + $length}]
        if {$index + 1 < $count} {
            set end [expr {min($end, [lindex $edges [expr {$index + 1}] 0])}]
        }
        lappend windows [list $time $end]
    }
    return $windows
}

namespace eval bss::tran {
    # The rail step: OUT0 at the highest rail, OUT1 at the lowest, and SEL
    # changes to OUT1 and back. At the held end 1 uF alone holds COM, and
    # each select change lasts until COM has settled within 1 % of the new
    # rail. At the loaded end COM carries 100 nF, the most that the COM load
    # allows, and a resistor that draws the pair current at the highest rail,
    # so COM settles one pair drop away from the rail. There COM must stay
    # within 1 % of the rail of its end value over the last settle of each
    # step.
    variable step_ends {
        held {
            text "COM held by 1 uF"
            farad 1e-6
            drain 0
            ramp 1e-6
            en_on 2e-6
            sel_up 25e-6
            sel_down 55e-6
            stop 85e-6
            maximum 20e-9
            settle ""
        }
        loaded {
            text "COM loaded by 90 ohm and 100 nF"
            farad 100e-9
            drain 1
            ramp 1e-6
            en_on 2e-6
            sel_up 12e-6
            sel_down 22e-6
            stop 32e-6
            maximum 5e-9
            settle 500e-9
        }
    }
    variable step_edge 1e-9
    variable step_settle 0.01

    # VDD falls while channel 0 is on, then the run lasts 50 us, five time
    # constants of the gate hold at the high resistor corner (1.15 Mohm
    # against about 7.5 pF of switch gates), with a step limit.
    variable unpowered_times {
        ramp 1e-6
        en_on 2e-6
        vdd_off 3e-6
        vdd_fall 100e-9
        stop 53e-6
        edge 1e-9
        maximum 20e-9
    }
}

proc bss::tran::step_end {end name} {
    variable step_ends
    if {![dict exists $step_ends $end]} {
        error "the step bench has no end '$end'; its ends are [join [dict keys $step_ends] {, }]"
    }
    return [dict get $step_ends $end $name]
}

proc bss::tran::unpowered_time {name} {
    variable unpowered_times
    return [dict get $unpowered_times $name]
}

proc bss::tran::step_deck {end header netlist circuit data} {
    variable step_edge
    variable pair_current_a
    dict with circuit {}
    set ramp [step_end $end ramp]
    set lines [list "* rail step bench of $top, [step_end $end text]" ".include $header" ".include $netlist" ""]
    lappend lines "xdut [join $nets] $top"
    lappend lines "vboot boot com [pwl [list 0 0 $ramp {{vc}}]]"
    lappend lines "ccom com 0 [step_end $end farad]"
    if {[step_end $end drain]} {
        lappend lines "rload com 0 {rail_high / $pair_current_a}"
    }
    lappend lines "vout0 out0 0 [pwl [list 0 0 $ramp {{rail_high}}]]"
    lappend lines "vout1 out1 0 [pwl [list 0 0 $ramp {{rail_low}}]]"
    lappend lines "vvdd vdd 0 [pwl [list 0 0 $ramp {{vdd}}]]"
    set on [step_end $end en_on]
    lappend lines "ven en 0 [pwl [list 0 0 $on 0 [expr {$on + $step_edge}] {{vdd}}]]"
    set up [step_end $end sel_up]
    set down [step_end $end sel_down]
    lappend lines "vsel sel 0 [pwl [list 0 0 $up 0 [expr {$up + $step_edge}] {{vdd}} $down {{vdd}} [expr {$down + $step_edge}] 0]]"
    set vectors [concat {v(com) v(out0) v(out1) v(sel) i(vout0) i(vout1)} [soa_vectors $circuit]]
    lassign [control $vectors [step_end $end stop] [step_end $end maximum] $data] tail vectors
    lappend lines {*}$tail
    return [list "[join $lines \n]\n" $vectors]
}

proc bss::tran::unpowered_deck {header netlist circuit data} {
    variable load_ohm
    dict with circuit {}
    set ramp [unpowered_time ramp]
    set edge [unpowered_time edge]
    set lines [list "* unpowered bench of $top" ".include $header" ".include $netlist" ""]
    lappend lines "xdut [join $nets] $top"
    lappend lines "vboot boot com [pwl [list 0 0 $ramp {{vc}}]]"
    lappend lines "rload com 0 $load_ohm"
    lappend lines "vout0 out0 0 [pwl [list 0 0 $ramp {{vrail}}]]"
    lappend lines "vout1 out1 0 [pwl [list 0 0 $ramp {{vrail}}]]"

    # EN is VDD logic, so it falls with VDD
    set off [unpowered_time vdd_off]
    set fall [expr {$off + [unpowered_time vdd_fall]}]
    lappend lines "vvdd vdd 0 [pwl [list 0 0 $ramp {{vdd}} $off {{vdd}} $fall 0]]"
    set on [unpowered_time en_on]
    lappend lines "ven en 0 [pwl [list 0 0 $on 0 [expr {$on + $edge}] {{vdd}} $off {{vdd}} $fall 0]]"
    lappend lines "vsel sel 0 0"
    set vectors [concat {v(com) v(vdd)} [soa_vectors $circuit]]
    lassign [control $vectors [unpowered_time stop] [unpowered_time maximum] $data] tail vectors
    lappend lines {*}$tail
    return [list "[join $lines \n]\n" $vectors]
}

# The least margin within each of WINDOWS, a list of {from until}: a list of
# {margin device model pair time}, one for each window. SKIP is as for
# soa_margin.
proc bss::tran::soa_windows {times devices soa column windows {skip {}}} {
    set found {}
    foreach window $windows {
        lassign $window from until
        set first 0
        while {$first < [llength $times] && [lindex $times $first] < $from} {
            incr first
        }
        set last $first
        while {$last < [llength $times] && [lindex $times $last] <= $until} {
            incr last
        }
        if {$last - $first < 2} {
            error "the window from [expr {$from * 1e9}] ns to [expr {$until * 1e9}] ns holds fewer than two time points"
        }
        set part [lrange $times 0 [expr {$last - 1}]]
        lappend found [soa_margin $part $devices $soa $column $from $skip]
    }
    return $found
}

# The peak of a switch gate against the lower of its two channel terminals
# between FROM and UNTIL, as {volts time}.
proc bss::tran::gate_peak {times gate com out from until} {
    set peak ""
    foreach time $times g $gate c $com o $out {
        if {$time < $from || $time > $until} {
            continue
        }
        if {$g eq "" || $c eq "" || $o eq ""} {
            error "the gate or a channel terminal has fewer values than the run has time points"
        }
        set value [expr {$g - min($c, $o)}]
        if {$peak eq "" || $value > [lindex $peak 0]} {
            set peak [list $value $time]
        }
    }
    if {$peak eq ""} {
        error "no time point between [expr {$from * 1e9}] and [expr {$until * 1e9}] ns"
    }
    return $peak
}

# A switch gate over the lower of its two channel terminals at each point.
proc bss::tran::over_lower {gate com out} {
    if {[llength $gate] != [llength $com] || [llength $gate] != [llength $out]} {
        error "the gate and its channel terminals have [llength $gate], [llength $com] and [llength $out] values"
    }
    return [lmap g $gate c $com o $out {expr {$g - min($c, $o)}}]
}

# the largest magnitude of VALUES between FROM and UNTIL, as {value time}
proc bss::tran::peak {times values from until} {
    set peak ""
    foreach time $times value $values {
        if {$time < $from || $time > $until} {
            continue
        }
        if {$peak eq "" || abs($value) > [lindex $peak 0]} {
            set peak [list [expr {abs($value)}] $time]
        }
    }
    if {$peak eq ""} {
        error "no time point between [expr {$from * 1e9}] and [expr {$until * 1e9}] ns"
    }
    return $peak
}

# What signoff hands a command bench: kit, netlist, header, folder and VDD.
proc bss::tran::inputs {argv usage} {
    if {[llength $argv] != 1} {
        error "usage: $usage"
    }
    set inputs [dict create kit [lindex $argv 0]]
    foreach {key name} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER folder SIGNOFF_DIR vdd SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff sets it for a command bench"
        }
        dict set inputs $key $::env($name)
    }
    return $inputs
}

# Refuses a step whose COM has not come within FRACTION of the new rail by
# its end, because the step would then be judged before it is over.
proc bss::tran::check_settled {times com rail until fraction text} {
    set settled [value_at $times $com $until]
    set target [value_at $times $rail $until]
    if {abs($settled - $target) > $fraction * abs($target)} {
        error "after '$text' COM stands at [format %.4f $settled] V, not within [expr {$fraction * 100}] % of [format %.4f $target] V"
    }
}

# Refuses a phase whose COM has not settled by UNTIL: over the last WINDOW
# of the phase COM must stay within FRACTION of SPAN of TARGET, or of its own
# value at UNTIL where TARGET is empty.
proc bss::tran::check_steady {times com until window span fraction text {target ""}} {
    if {[llength $com] != [llength $times]} {
        error "COM has [llength $com] values where the run has [llength $times] time points"
    }
    set from [expr {$until - $window}]
    set reference [expr {$target eq "" ? [value_at $times $com $until] : $target}]
    set limit [expr {$fraction * abs($span)}]
    set values [list [list $from [value_at $times $com $from]]]
    foreach time $times value $com {
        if {$time > $from && $time < $until} {
            lappend values [list $time $value]
        }
    }
    lappend values [list $until [value_at $times $com $until]]
    foreach pair $values {
        lassign $pair time value
        if {abs($value - $reference) > $limit} {
            set what [expr {$target eq "" ? "its value at the end" : "[format %.4g $target] V"}]
            error "COM has not settled by the end of '$text' at [format %.1f [expr {$until * 1e9}]] ns: it stands at [format %.4f $value] V at [format %.1f [expr {$time * 1e9}]] ns, more than [expr {$fraction * 100}] % of [format %.4f $span] V from $what, [format %.4f $reference] V"
        }
    }
}

# Refuses an end whose COM has not settled in any of its phases, judged
# against the rail as OUT0 holds it at the end of each phase.
proc bss::tran::check_phases {end times com rail} {
    variable settle_fraction
    set window [end $end settle]
    foreach phase [phases $end] {
        lassign $phase text until target
        check_steady $times $com $until $window [value_at $times $rail $until] $settle_fraction "[end $end text], $text" $target
    }
}

# The frame of a command bench: read what signoff hands it, build the deck
# with DECK (called with header, netlist, circuit and the data file's name,
# returning {deck vectors}), run it, and print the lines that MEASURE returns
# (called with the circuit, the inputs and a lookup of the data). A failure
# prints its cause and exits with status 1.
proc bss::tran::bench {name argv deck measure} {
    bench_runs $name $argv [list [list $name "" $deck $measure]]
}

# The same frame for several ngspice runs in turn, each of RUNS a list of
# {file text deck measure}. Each run prints a case line that starts with its
# text and then its own lines, and the first failure ends the bench.
proc bss::tran::bench_runs {name argv runs} {
    if {[catch {
        set inputs [inputs $argv "tclsh benches/$name.tcl KIT"]
        set circuit [circuit [dict get $inputs kit] [dict get $inputs netlist]]
    } message]} {
        puts stderr "$name bench: $message"
        exit 1
    }
    set folder [dict get $inputs folder]
    set printed {}
    foreach run $runs {
        lassign $run file text deck measure
        set prefix [expr {$text eq "" ? "" : "$text, "}]
        if {[catch {
            lassign [{*}$deck [dict get $inputs header] [dict get $inputs netlist] $circuit $file.dat] deck_text vectors
            set seconds [simulate $folder $file $deck_text]
        } message]} {
            puts stderr "$name bench: $prefix$message"
            exit 1
        }
        if {[catch {
            set column [columns [file join $folder $file.dat] $vectors]
            set lines [{*}$measure $circuit $inputs $column]
        } message]} {
            puts stderr "$name bench: ${prefix}the run at $folder could not be measured: $message"
            exit 1
        }
        lappend printed "case: ${prefix}one ngspice run, [format %.1f $seconds] s on one thread" {*}$lines
    }
    puts [join $printed \n]
}

proc bss::tran::tran_deck {end header netlist circuit data} {
    dict with circuit {}
    return [deck $header $netlist $top $nets $devices $soa $roles $data $end]
}
