source [file join [file dirname [info script]] common.tcl]

set soa [bss::soa::load sky130]

# a ramp from FROM to TO volts between START and STOP seconds, on a 1 ns grid
proc ramp {times from to start stop} {
    lmap time $times {
        expr {$time <= $start ? $from : ($time >= $stop ? $to : $from + ($to - $from) * ($time - $start) / ($stop - $start))}
    }
}

set grid {}
for {set step 0} {$step <= 400} {incr step} {
    lappend grid [expr {$step * 1e-9}]
}

# crossings

test tran-crossing-rise {a rising ramp crosses half way at its middle} -body {
    format %.3f [expr {[bss::tran::crossing $grid [ramp $grid 0 2 100e-9 200e-9] 1.0 rise 0 400e-9] * 1e9}]
} -result 150.000

test tran-crossing-fall {a falling ramp is found only as a fall} -body {
    set values [ramp $grid 2 0 100e-9 200e-9]
    list [format %.3f [expr {[bss::tran::crossing $grid $values 0.5 fall 0 400e-9] * 1e9}]] \
        [catch {bss::tran::crossing $grid $values 0.5 rise 0 400e-9}]
} -result {175.000 1}

test tran-crossing-window {a crossing just before the window is not found} -body {
    bss::tran::crossing $grid [ramp $grid 0 2 100e-9 200e-9] 1.0 rise 151e-9 400e-9
} -returnCodes error -result {no rising crossing of 1.0 between 151.0 and 400.0 ns}

test tran-crossing-sense {a sense other than rise or fall fails} -body {
    bss::tran::crossing $grid $grid 1 up 0 1
} -returnCodes error -result {sense is rise or fall, not 'up'}

# t90 and bbm on waveforms whose answer is known

test tran-t90-ramp {a gate ramping from 0 to 10 V over 100 ns from an edge at 50 ns reaches 90 % 90 ns after it} -body {
    set control [ramp $grid 0 3.3 49.5e-9 50.5e-9]
    set gate [ramp $grid 0 10 50e-9 150e-9]
    format %.2f [bss::tran::t90 $grid $control $gate 3.3 rise 50e-9 390e-9]
} -result 90.00

test tran-t90-no-swing {a gate that barely moves fails} -body {
    set control [ramp $grid 0 3.3 49.5e-9 50.5e-9]
    bss::tran::t90 $grid $control [ramp $grid 0 0.4 50e-9 150e-9] 3.3 rise 50e-9 390e-9
} -returnCodes error -match glob -result {the gate rises by only 0.400 V after the edge at *}

test tran-bbm-break {an outgoing current through 10 % at 109 ns and an incoming one through 10 % at 121 ns give 12 ns} -body {
    set outgoing [ramp $grid 0.04 0 100e-9 110e-9]
    set incoming [ramp $grid 0 0.04 120e-9 130e-9]
    format %.2f [bss::tran::bbm $grid $outgoing $incoming 100e-9 390e-9]
} -result 12.00

test tran-bbm-overlap {an incoming current that starts before the outgoing one stops gives a negative value} -body {
    set outgoing [ramp $grid 0.04 0 100e-9 140e-9]
    set incoming [ramp $grid 0 0.04 100e-9 110e-9]
    format %.2f [bss::tran::bbm $grid $outgoing $incoming 100e-9 390e-9]
} -result -35.00

test tran-bbm-negative-currents {currents that flow out of the outputs are timed the same way} -body {
    set outgoing [ramp $grid -0.04 0 100e-9 110e-9]
    set incoming [ramp $grid 0 -0.04 120e-9 130e-9]
    format %.2f [bss::tran::bbm $grid $outgoing $incoming 100e-9 390e-9]
} -result 12.00

test tran-bbm-no-current {a channel without current cannot be timed} -body {
    bss::tran::bbm $grid [ramp $grid 0 0 0 1e-9] [ramp $grid 0 0.04 120e-9 130e-9] 100e-9 390e-9
} -returnCodes error -match glob -result {the outgoing channel carries only 0 mA, too little to time}

# roles

set devices [list \
    [dict create path xdut.xa.m1 model sky130_fd_pr__nfet_g5v0d10v5 nodes {com xdut.xa.g xdut.xa.s 0} params {}] \
    [dict create path xdut.xa.m2 model sky130_fd_pr__nfet_g5v0d10v5 nodes {out0 xdut.xa.g xdut.xa.s 0} params {}] \
    [dict create path xdut.xa.mp model sky130_fd_pr__pfet_g5v0d10v5 nodes {xdut.xa.g xdut.xa.p xdut.xa.h boot} params {}] \
    [dict create path xdut.xb.m2 model sky130_fd_pr__nfet_g5v0d10v5 nodes {out1 xdut.xb.g xdut.xb.s 0} params {}] \
    [dict create path xdut.xb.mp model sky130_fd_pr__pfet_g5v0d10v5 nodes {xdut.xb.g xdut.xb.p xdut.xb.h boot} params {}]]

test tran-roles {the gate and the driver gate of each channel are found by topology} -body {
    set roles [bss::tran::roles $devices $soa {out0 out1}]
    list [dict get $roles out0 gate] [dict get $roles out0 pn] [dict get $roles out1 gate] [dict get $roles out1 pn]
} -result {xdut.xa.g xdut.xa.p xdut.xb.g xdut.xb.p}

test tran-roles-no-switch {an output without a switch fails} -body {
    bss::tran::roles [lrange $devices 0 2] $soa {out0 out1}
} -returnCodes error -result {expected one switch gate on out1, found 0 ()}

# the least margin over devices and time, in both orders

proc columns {values} {
    return [list apply {{values name} {
        if {![dict exists $values $name]} {
            error "no $name"
        }
        return [dict get $values $name]
    }} $values]
}

set pair [list \
    [dict create path xdut.m1 model sky130_fd_pr__nfet_g5v0d10v5 nodes {a b c 0} params {}] \
    [dict create path xdut.m2 model sky130_fd_pr__nfet_g5v0d10v5 nodes {d e f 0} params {}]]
set times {0 1e-9 2e-9}

test tran-soa-worst-first {the worse device is found when it comes first} -body {
    set values [dict create v(a) {1 1 1} v(b) {5.7 2 2} v(c) {0 0 0} v(d) {1 1 1} v(e) {5.6 2 2} v(f) {0 0 0}]
    lassign [bss::tran::soa_margin $times $pair $soa [columns $values] 0] margin device model kind at
    list [format %.3f $margin] $device $kind $at
} -result {-0.200 xdut.m1 VGS 0}

test tran-soa-worst-last {the worse device is found when it comes last, at its own time} -body {
    set values [dict create v(a) {1 1 1} v(b) {5.6 2 2} v(c) {0 0 0} v(d) {1 1 1} v(e) {2 2 5.7} v(f) {0 0 0}]
    lassign [bss::tran::soa_margin $times $pair $soa [columns $values] 0] margin device model kind at
    list [format %.3f $margin] $device $kind $at
} -result {-0.200 xdut.m2 VGS 2e-9}

test tran-soa-skip-first {with the body junctions left out the worse gate is found when its device comes first, past a forward body} -body {
    set values [dict create v(a) {1 1 1} v(b) {5.7 2 2} v(c) {0 0 0} v(d) {1 1 1} v(e) {5.6 2 2} v(f) {0 0 0}]
    set bodied [list [dict replace [lindex $pair 0] nodes {a b c h}] [dict replace [lindex $pair 1] nodes {d e f h}]]
    dict set values v(h) {0.9 0.9 0.9}
    lassign [bss::tran::soa_margin $times $bodied $soa [columns $values] 0 VBS] margin device model kind at
    list [format %.3f $margin] $device $kind $at
} -result {-0.200 xdut.m1 VGS 0}

test tran-soa-skip-last {with the body junctions left out the worse gate is found when its device comes last} -body {
    set values [dict create v(a) {1 1 1} v(b) {5.6 2 2} v(c) {0 0 0} v(d) {1 1 1} v(e) {2 2 5.7} v(f) {0 0 0}]
    set bodied [list [dict replace [lindex $pair 0] nodes {a b c h}] [dict replace [lindex $pair 1] nodes {d e f h}]]
    dict set values v(h) {0.9 0.9 0.9}
    lassign [bss::tran::soa_margin $times $bodied $soa [columns $values] 0 VBS] margin device model kind at
    list [format %.3f $margin] $device $kind $at
} -result {-0.200 xdut.m2 VGS 2e-9}

test tran-soa-skip-nothing-left {a run whose devices have every pair left out fails} -body {
    set caps [list [dict create path xdut.c1 model sky130_fd_pr__cap_mim_m3_1 nodes {a c} params {}]]
    bss::tran::soa_margin $times $caps $soa [columns [dict create v(a) {1 1 1} v(c) {0 0 0}]] 0 V
} -returnCodes error -result {no device has a pair left to judge once V is left out}

test tran-soa-from {a gate 9 V above its source before the start is not judged, so the body at its source sets the least margin} -body {
    set values [dict create v(a) {1 1 1} v(b) {9 2 2} v(c) {0 0 0} v(d) {1 1 1} v(e) {2 2 2} v(f) {0 0 0}]
    lrange [bss::tran::soa_margin $times $pair $soa [columns $values] 1e-9] 0 3
} -result {0.0 xdut.m1 sky130_fd_pr__nfet_g5v0d10v5 VBS}

# data files

test tran-columns-garbled {a data row with a word that is not a number fails} -setup {
    set path [makeFile " time v(a)\n 0 1\n 1e-9 x\n" garbled.dat]
} -body {
    bss::tran::read_columns $path 1
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -result {garbled.dat:3: 'x' is not a number}

test tran-columns-short {a data row with a value too few fails} -setup {
    set path [makeFile " time v(a) v(b)\n 0 1\n" short.dat]
} -body {
    bss::tran::read_columns $path 2
} -cleanup {
    removeFile short.dat
} -returnCodes error -result {short.dat:2: 2 values where 3 were expected}

test tran-columns-nan {a value that ngspice wrote as nan fails} -setup {
    set path [makeFile " time v(a)\n 0 1\n 1e-9 nan\n" nan.dat]
} -body {
    bss::tran::read_columns $path 1
} -cleanup {
    removeFile nan.dat
} -returnCodes error -result {nan.dat:3: 'nan' is not a number}

test tran-columns-read {two rows of two vectors come back as three columns} -setup {
    set path [makeFile " time v(a) v(b)\n 0 1 -2.5e-3\n\n 1e-9 2 4\n" read.dat]
} -body {
    bss::tran::read_columns $path 2
} -cleanup {
    removeFile read.dat
} -result {{0 1e-9} {1 2} {-2.5e-3 4}}

# charge windows

test tran-windows {each select edge has a window that ends 200 ns after it or at the next edge} -body {
    lmap window [bss::tran::windows {{2.0e-6 en} {2.5e-6 sel} {3.0e-6 sel} {3.1e-6 en}} 200e-9] {
        lmap time $window {format %.4g [expr {$time * 1e9}]}
    }
} -result {{2500 2700} {3000 3100}}

test tran-windows-two-edges {a window that would hold the next select edge ends at it} -body {
    lmap window [bss::tran::windows {{100e-9 sel} {0 sel}} 200e-9] {
        lmap time $window {format %.4g [expr {$time * 1e9}]}
    }
} -result {{0 100} {100 300}}

test tran-windows-kind {an edge of another input fails} -body {
    bss::tran::windows {{0 sel} {1e-7 vdd}} 200e-9
} -returnCodes error -result {an edge is of SEL or EN, not 'vdd'}

test tran-charge {1 mA for 100 ns is 100 pC} -body {
    format %.3f [bss::tran::charge $grid [lrepeat [llength $grid] 1e-3] 100e-9 200e-9]
} -result 100.000

test tran-charge-ramp {a current rising from 0 to 2 mA over 100 ns carries 100 pC} -body {
    format %.3f [bss::tran::charge $grid [ramp $grid 0 2e-3 100e-9 200e-9] 100e-9 200e-9]
} -result 100.000

test tran-charge-outside {a window past the end of the run fails} -body {
    bss::tran::charge $grid [lrepeat [llength $grid] 1e-3] 300e-9 500e-9
} -returnCodes error -match glob -result {the window from 300.0 ns to 500.0 ns lies outside the run}

test tran-charge-empty {an empty window fails} -body {
    bss::tran::charge $grid [lrepeat [llength $grid] 1e-3] 200e-9 200e-9
} -returnCodes error -match glob -result {the window from 200.0 ns to 200.0 ns is empty}

test tran-columns-missing {a vector that the run did not write fails} -setup {
    set path [makeFile " time i(vout0)\n 0 1\n 1e-9 2\n" columns.dat]
} -body {
    {*}[bss::tran::columns $path {i(vout0)}] i(vboot)
} -cleanup {
    removeFile columns.dat
} -returnCodes error -result {the run wrote no i(vboot)}

# peaks and settling

test tran-peak-first {the peak magnitude is found when it comes first} -body {
    bss::tran::peak {0 1 2 3} {5 -1 2 1} 0 3
} -result {5 0}

test tran-peak-last {the peak magnitude of a negative current is found when it comes last} -body {
    bss::tran::peak {0 1 2 3} {1 -1 2 -6} 0 3
} -result {6 3}

test tran-settled-inside {COM 0.9 % from the rail at the end of a step passes} -body {
    bss::tran::check_settled {0 1} {4.5 1.8162} {1.8 1.8} 1 0.01 step
} -result {}

test tran-settled-outside {COM 1.1 % from the rail at the end of a step fails} -body {
    bss::tran::check_settled {0 1} {4.5 1.8198} {1.8 1.8} 1 0.01 step
} -returnCodes error -result {after 'step' COM stands at 1.8198 V, not within 1.0 % of 1.8000 V}

# the incoming gate against the lower of COM and OUT

test tran-gate-peak-out {with OUT below COM the gate is measured from OUT, and the larger value is found when it comes first} -body {
    bss::tran::gate_peak {0 1 2 3} {7.3 7.2 7.0 6.9} {4.5 4.5 4.4 4.4} {1.8 1.8 1.8 1.8} 0 3
} -result {5.5 0}

test tran-gate-peak-com {with COM below OUT the gate is measured from COM, and the larger value is found when it comes last} -body {
    bss::tran::gate_peak {0 1 2 3} {6.0 6.1 6.2 6.3} {1.8 1.8 1.8 1.0} {4.5 4.5 4.5 4.5} 0 3
} -result {5.3 3}

test tran-gate-peak-window {a peak outside the window is not counted} -body {
    bss::tran::gate_peak {0 1 2 3} {9.0 5.0 5.2 9.0} {0 0 0 0} {0 0 0 0} 1 2
} -result {5.2 2}

test tran-gate-peak-empty {a window without time points fails} -body {
    bss::tran::gate_peak {0 1} {5 5} {0 0} {0 0} 2 3
} -returnCodes error -result {no time point between 2000000000.0 and 3000000000.0 ns}

test tran-gate-peak-short {a gate vector shorter than the time vector fails} -body {
    bss::tran::gate_peak {0 1 2} {5 5} {0 0 0} {0 0 0} 0 2
} -returnCodes error -result {the gate or a channel terminal has fewer values than the run has time points}

# the least margin in each of two select changes, in both orders

test tran-soa-windows {each window gives its own least margin, the worse one first or last} -body {
    set values [dict create v(a) {1 1 1 1} v(b) {5.7 2 2 5.6} v(c) {0 0 0 0} v(d) {1 1 1 1} v(e) {2 2 2 2} v(f) {0 0 0 0}]
    set first [bss::tran::soa_windows {0 1e-9 2e-9 3e-9} $pair $soa [columns $values] {{0 1e-9} {2e-9 3e-9}}]
    dict set values v(b) {5.6 2 2 5.7}
    set last [bss::tran::soa_windows {0 1e-9 2e-9 3e-9} $pair $soa [columns $values] {{0 1e-9} {2e-9 3e-9}}]
    lmap found [concat $first $last] {format %.3f [lindex $found 0]}
} -result {-0.200 -0.100 -0.100 -0.200}

test tran-soa-windows-short {a window of fewer than two time points fails} -body {
    set values [dict create v(a) {1 1} v(b) {1 1} v(c) {0 0} v(d) {1 1} v(e) {1 1} v(f) {0 0}]
    bss::tran::soa_windows {0 1e-9} $pair $soa [columns $values] {{0.5e-9 0.6e-9}}
} -returnCodes error -match glob -result {the window from * holds fewer than two time points}

# settling of COM at the end of a phase

set steady_times {0 1e-9 2e-9 3e-9 4e-9}

test tran-steady-inside {COM 0.9 % of the rail from its end value inside the window passes} -body {
    bss::tran::check_steady $steady_times {4.0 4.0 4.0405 4.0 4.0} 4e-9 2e-9 4.5 0.01 phase
} -result {}

test tran-steady-outside {COM 1.1 % of the rail from its end value inside the window fails} -body {
    bss::tran::check_steady $steady_times {4.0 4.0 4.0495 4.0 4.0} 4e-9 2e-9 4.5 0.01 phase
} -returnCodes error -result {COM has not settled by the end of 'phase' at 4.0 ns: it stands at 4.0495 V at 2.0 ns, more than 1.0 % of 4.5000 V from its value at the end, 4.0000 V}

test tran-steady-below {COM 1.1 % of the rail below its end value fails as well} -body {
    bss::tran::check_steady $steady_times {4.0 4.0 4.0 3.9505 4.0} 4e-9 2e-9 4.5 0.01 phase
} -returnCodes error -match glob -result {COM has not settled by the end of 'phase' at 4.0 ns: it stands at 3.9505 V at 3.0 ns,*}

test tran-steady-before-window {a departure at the last time point before the window is not judged} -body {
    bss::tran::check_steady $steady_times {4.0 4.5 4.0 4.0 4.0} 4e-9 2e-9 4.5 0.01 phase
} -result {}

test tran-steady-window-edge {a departure that the window's start interpolates into fails} -body {
    bss::tran::check_steady $steady_times {4.0 4.5 4.0 4.0 4.0} 4e-9 3.2e-9 4.5 0.01 phase
} -returnCodes error -match glob -result {*it stands at 4.4000 V at 0.8 ns*}

test tran-steady-target-inside {COM 0.9 % of the rail above a 0 V target passes} -body {
    bss::tran::check_steady $steady_times {1 1 0.0405 0.0405 0.0405} 4e-9 2e-9 4.5 0.01 phase 0
} -result {}

test tran-steady-target-outside {COM that has stopped 1.1 % of the rail above a 0 V target fails} -body {
    bss::tran::check_steady $steady_times {1 1 0.0495 0.0495 0.0495} 4e-9 2e-9 4.5 0.01 phase 0
} -returnCodes error -result {COM has not settled by the end of 'phase' at 4.0 ns: it stands at 0.0495 V at 2.0 ns, more than 1.0 % of 4.5000 V from 0 V, 0.0000 V}

test tran-steady-short {a COM vector shorter than the time vector fails} -body {
    bss::tran::check_steady $steady_times {4.0 4.0 4.0} 4e-9 2e-9 4.5 0.01 phase
} -returnCodes error -result {COM has 3 values where the run has 5 time points}

test tran-steady-outside-run {a phase that ends after the run fails} -body {
    bss::tran::check_steady $steady_times {4.0 4.0 4.0 4.0 4.0} 6e-9 2e-9 4.5 0.01 phase
} -returnCodes error -match glob -result {no value at 6.0* ns, outside the run}

# the sequences of the two ends

test tran-phases-resistive {the end without capacitance has eleven phases, the first and last with COM at 0 V} -body {
    set phases [bss::tran::phases resistive]
    list [llength $phases] [lindex $phases 0] [lindex $phases end] \
        [lmap phase $phases {format %.0f [expr {[lindex $phase 1] * 1e9}]}]
} -result {11 {{before EN rises} 12.0e-6 0} {{EN falling, COM pulled to 0 V} 13.6e-6 0} {12000 12200 12300 12400 12500 12700 12800 12900 13000 13300 13600}}

test tran-phases-capacitive {the capacitive end has the same eleven phases on its own times, with COM held at the rail, not 0 V, before EN rises} -body {
    lmap phase [bss::tran::phases capacitive] {
        list [lindex $phase 0] [format %.1f [expr {[lindex $phase 1] * 1e6}]] [lindex $phase 2]
    }
} -result {{{before EN rises} 12.0 {}} {{EN rising, channel 0 turning on} 15.5 {}} {{50 mA from COM to OUT0} 17.0 {}} {{50 mA from OUT0 to COM} 18.5 {}} {{channel 0 on without forced current} 20.0 {}} {{SEL rising, channel 1 turning on} 23.5 {}} {{50 mA from COM to OUT1} 25.0 {}} {{50 mA from OUT1 to COM} 26.5 {}} {{channel 1 on without forced current} 28.0 {}} {{SEL falling, channel 0 turning on} 29.0 {}} {{EN falling, COM pulled to 0 V} 30.5 0}}

test tran-phases-order {a sequence whose forced current outlasts the channel's on phase fails} -setup {
    set saved $bss::tran::ends
    dict set bss::tran::ends resistive current {200e-9 300e-9 600e-9}
} -body {
    bss::tran::phases resistive
} -cleanup {
    set bss::tran::ends $saved
} -returnCodes error -result {the sequence of the end 'resistive' is out of order: 'channel 0 on without forced current' ends at 12500.0 ns, not after 12600.0 ns}

test tran-end-unknown {an end that the bench does not have fails} -body {
    bss::tran::end inductive text
} -returnCodes error -result {the tran bench has no end 'inductive'; its ends are resistive, capacitive}

# COM of a whole run at the end without capacitance: 0 V until EN rises,
# 4.4 V from 20 ns after it, and 0 V again 10 ns after EN falls
proc com_run {times} {
    lmap time $times {
        expr {$time < 12.0e-6 ? 0.0 : ($time < 12.02e-6 ? 4.4 * ($time - 12.0e-6) / 20e-9 : ($time < 13.3e-6 ? 4.4 : ($time < 13.31e-6 ? 4.4 * (13.31e-6 - $time) / 10e-9 : 0.0)))}
    }
}

set run_times {}
for {set step 11000} {$step <= 13600} {incr step} {
    lappend run_times [expr {$step * 1e-9}]
}
set run_rail [lrepeat [llength $run_times] 4.5]

test tran-phases-settled {a run whose COM settles in every phase passes} -body {
    bss::tran::check_phases resistive $run_times [com_run $run_times] $run_rail
} -result {}

test tran-phases-unsettled {COM still falling 60 mV over the last 20 ns of the forced current into OUT0 stops the run} -body {
    set com [lmap time $run_times value [com_run $run_times] {
        expr {$time > 12.28e-6 && $time <= 12.3e-6 ? $value - 3e-3 * ($time - 12.28e-6) / 1e-9 : $value}
    }]
    bss::tran::check_phases resistive $run_times $com $run_rail
} -returnCodes error -match glob -result {COM has not settled by the end of 'COM load 100 ohm, 50 mA from COM to OUT0' at 12300.0 ns: it stands at 4.4* V at 12250.0 ns,*}

# decks of the two ends

proc end_deck {end} {
    set devices [list [dict create path xdut.m1 model sky130_fd_pr__nfet_g5v0d10v5 nodes {com g s 0} params {}]]
    lindex [bss::tran::deck header.spice mux2.spice mux2 {com out0 out1 boot en sel vdd 0} $devices $::soa {} tran.dat $end] 0
}

test tran-deck-resistive {the end without capacitance has the load alone, no precharge and no low-side switch} -body {
    set deck [end_deck resistive]
    list [regexp -all -line {^rload com 0 100$} $deck] [regexp -all -line {^ccom } $deck] [regexp -all -line {^bprecharge } $deck] [regexp -all -line {^blowside } $deck]
} -result {1 0 0 0}

test tran-deck-capacitive {the capacitive end has 100 nF on COM and a switch that closes 100 ns after EN falls} -body {
    set deck [end_deck capacitive]
    list [regexp -all -line {^rload com 0 100$} $deck] [regexp -all -line {^ccom com 0 100e-9$} $deck] \
        [regexp -line {^vlowside lowside 0 pwl\(0 0 (\S+) 0 (\S+) 1.0\)$} $deck -> close closed] \
        [format %.1f [expr {$close * 1e9}]] [format %.1f [expr {$closed * 1e9}]] \
        [regexp -all -line {^blowside com 0 i=v\(com\)\*v\(lowside\)$} $deck]
} -result {1 1 1 29100.0 29101.0 1}

test tran-deck-precharge {the capacitive end holds COM at OUT0's rail through 1 ohm until 2 ns before EN rises} -body {
    set deck [end_deck capacitive]
    list [regexp -line {^vprecharge precharge 0 pwl\(0 1.0 (\S+) 1.0 (\S+) 0\)$} $deck -> open opened] \
        [format %.1f [expr {$open * 1e9}]] [format %.1f [expr {$opened * 1e9}]] \
        [regexp -all -line {^bprecharge com out0 i=\(v\(com\)-v\(out0\)\)\*v\(precharge\)$} $deck]
} -result {1 11998.0 11999.0 1}

test tran-deck-solver {both ends run trap with xmu 0.45 from uic, with a first step of 1 ns, each end's step limit, and output from 11 us} -body {
    lmap end {resistive capacitive} {
        set deck [end_deck $end]
        list [regexp -all -line {^\.option method=trap xmu=0\.45$} $deck] [regexp -inline -line {^tran .*$} $deck]
    }
} -result {{1 {{tran 1n 13.6e-6 1.1e-5 5e-9 uic}}} {1 {{tran 1n 30.5e-6 1.1e-5 5e-9 uic}}}}

# the two ends of the step bench

proc step_deck_text {end} {
    set devices [list [dict create path xdut.m1 model sky130_fd_pr__nfet_g5v0d10v5 nodes {com g s 0} params {}]]
    set circuit [dict create soa $::soa devices $devices nets {com out0 out1 boot en sel vdd 0} top mux2]
    lindex [bss::tran::step_deck $end header.spice mux2.spice $circuit step.dat] 0
}

test tran-step-held {the held end has 1 uF alone on COM and the step limit of 20 ns} -body {
    set deck [step_deck_text held]
    list [regexp -all -line {^ccom com 0 1e-6$} $deck] [regexp -all -line {^rload } $deck] [regexp -inline -line {^tran .*$} $deck]
} -result {1 0 {{tran 1n 85e-6 0 20e-9 uic}}}

test tran-step-loaded {the loaded end has 100 nF and a resistor of 50 mA at the highest rail on COM, and the step limit of 5 ns} -body {
    set deck [step_deck_text loaded]
    list [regexp -all -line {^ccom com 0 100e-9$} $deck] [regexp -all -line {^rload com 0 \{rail_high / 0.05\}$} $deck] [regexp -inline -line {^tran .*$} $deck]
} -result {1 1 {{tran 1n 32e-6 0 5e-9 uic}}}

test tran-step-end-unknown {an end that the step bench does not have fails} -body {
    bss::tran::step_end inductive text
} -returnCodes error -result {the step bench has no end 'inductive'; its ends are held, loaded}

# the gate over the lower of its channel terminals, with each terminal the
# lower one in turn

test tran-over-lower {the gate is taken over OUT while OUT is lower, and over COM once COM has fallen below it} -body {
    bss::tran::over_lower {7.0 6.5 6.8} {4.5 2.5 1.7} {1.8 1.8 1.8}
} -result {5.2 4.7 5.1}

test tran-over-lower-short {terminals with fewer values than the gate fail} -body {
    bss::tran::over_lower {7.0 6.5} {4.5} {1.8 1.8}
} -returnCodes error -result {the gate and its channel terminals have 2, 1 and 2 values}

# t90 of a falling select edge, on a gate over its lower terminal that starts
# below zero, as at a step back to the higher rail

test tran-t90-falling-edge {a gate over COM ramping from -1.8 V to 5.2 V over 70 ns after SEL falls at 50 ns reaches 90 % 63 ns after it} -body {
    set control [ramp $grid 3.3 0 49.5e-9 50.5e-9]
    set gate [ramp $grid -1.8 5.2 50e-9 120e-9]
    format %.2f [bss::tran::t90 $grid $control $gate 3.3 fall 50e-9 390e-9]
} -result 63.00

cleanupTests
