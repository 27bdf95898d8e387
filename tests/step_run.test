source [file join [file dirname [info script]] common.tcl]

# The step and unpowered benches run as signoff runs them, on the mux2
# schematic at tt, 27 C, VC 5.5 V and a 4.5 V rail.

set schematic [file join $::bss::root build sky130 netlist mux2.spice]
if {![file readable $schematic]} {
    error "the mux2 netlist $schematic is missing; run make netlists first"
}

# Writes DECK as NAME in FOLDER, runs ngspice on it there and returns the
# values that its meas lines print for MEASURES, as a dict. A measure that
# ngspice does not print stops the caller.
proc probe {folder name deck measures} {
    set file [open [file join $folder $name] w]
    puts -nonewline $file $deck
    close $file
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $name 2>@1} log
    cd $here
    set values [dict create]
    foreach measure $measures {
        if {![regexp -line "^$measure\\s+=\\s+(\\S+)" $log -> value]} {
            error "ngspice printed no $measure"
        }
        dict set values $measure $value
    }
    return $values
}

lassign [bench step $schematic sky130 step.tcl 5.5] step_status step_output step_folder

# the two ends of the step as their case lines name them
set held "COM held by 1 uF"
set loaded "COM loaded by 90 ohm and 100 nF"

# The values of figure NAME that OUTPUT prints under case lines of LOAD. A
# figure line before any case line, or a case line that names no end, stops
# the caller.
proc end_figures {output load name} {
    set current ""
    set values {}
    foreach line [split $output \n] {
        if {[string match "case: *" $line]} {
            if {![regexp {^case: (COM [^,]+), } $line -> current]} {
                error "a case line names no end: $line"
            }
        } elseif {[regexp "^$name = (\\S+)\$" $line -> value]} {
            if {$current eq ""} {
                error "$name is printed before any case line"
            }
            if {$current eq $load} {
                lappend values $value
            }
        }
    }
    return $values
}

test step-run-figures {at each end the step bench prints two soa margins, a gate peak and a peak pair current for each select change, and t90 at the loaded end} -body {
    set counts [list $step_status]
    foreach load [list $held $loaded] {
        lappend counts [lmap name {soa_margin_v soa_terminal_margin_v gate_v ipair_peak_a t90_ns} {llength [end_figures $step_output $load $name]}]
    }
    set counts
} -result {0 {2 2 2 2 0} {2 2 2 2 2}}

# A second measurement of the rising step's gate peak by ngspice's own
# measure on the same deck, taken from OUT1 alone. COM falls towards OUT1 in
# this step, so the two agree only while OUT1 is the lower terminal at the
# peak, which the bench finds from the lower of the two.
test step-run-gate-print {the gate peak of the rising step agrees within 5 mV with ngspice's own measure} -body {
    set file [open [file join $step_folder step_held.spice]]
    set deck [read $file]
    close $file
    set from [bss::tran::step_end held sel_up]
    set until [bss::tran::step_end held sel_down]
    set measure "let gate_over_out1 = v(xdut.g1) - v(out1)\nmeas tran gate_peak max gate_over_out1 from=$from to=$until"
    set deck [string map [list "wrdata" "$measure\n* wrdata"] $deck]
    set printed [dict get [probe $step_folder probe.spice $deck gate_peak] gate_peak]
    set bench [lindex [end_figures $step_output $held gate_v] 0]
    expr {abs($bench - $printed) <= 0.005 ? "agree" : "bench $bench against $printed"}
} -result agree

# A second measurement of t90 at the loaded end, the select to the lower
# rail, by ngspice's own measure on the same deck: from SEL at VDD/2 to the
# incoming gate over the lower of COM and OUT1 at 90 % of its swing from 5 ns
# before the edge to 10 ns before the next one. COM settles below OUT1 by the
# load's pair drop, so the lower terminal is formed in the deck too.
test step-run-t90-print {t90 of the select to the lower rail at the loaded end agrees within 0.5 ns with ngspice's own measure} -body {
    set file [open [file join $step_folder step_loaded.spice]]
    set deck [read $file]
    close $file
    set edge [bss::tran::step_end loaded sel_up]
    set next [bss::tran::step_end loaded sel_down]
    set measure [join [list \
        "let lower = v(out1) - (v(out1) - v(com)) * (v(com) lt v(out1))" \
        "let gate_over_lower = v(xdut.g1) - lower" \
        "meas tran swing_start find gate_over_lower at=[expr {$edge - 5e-9}]" \
        "meas tran swing_end find gate_over_lower at=[expr {$next - 10e-9}]" \
        "let ninety = swing_start + 0.9 * (swing_end - swing_start)" \
        "meas tran t90_print trig v(sel) val=1.65 rise=1 targ gate_over_lower val=\$&ninety rise=1 td=[expr {$edge - 1e-9}]"] \n]
    set deck [string map [list "wrdata" "$measure\n* wrdata"] $deck]
    set printed [expr {[dict get [probe $step_folder probe.spice $deck t90_print] t90_print] * 1e9}]
    set bench [lindex [end_figures $step_output $loaded t90_ns] 0]
    expr {abs($bench - $printed) <= 0.5 ? "agree" : "bench $bench ns against $printed ns"}
} -result agree

# The rail difference of 2.7 V over the incoming pair's resistance at the
# highest fitted gate drive (VGS 5.5 V, source at the lowest rail). COM falls
# while the gate is still rising, so the bench lies between 0.5 and 1 times it.
test step-run-current-hand {the peak pair current of the falling step lies between 0.5 and 1 times the rail difference over the pair's resistance} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
    set resistance [expr {2 * [bss::fit::ron_ohm_um $fits tt 27 5.5 1.8] / [dict get [bss::sizes::read sky130] w_switch_um]}]
    set ratio [expr {[lindex [end_figures $step_output $held ipair_peak_a] 0] / (2.7 / $resistance)}]
    expr {$ratio >= 0.5 && $ratio <= 1.0 ? "within" : "ratio $ratio"}
} -result within

# The same hand value for the rising step, in which COM returns from the
# lowest rail to OUT0. The incoming gate settles one headroom drop below the
# fitted drive, and COM rises while the gate is still rising, so the case
# expects the bench between 0.5 and 1 times the hand value here too.
test step-run-current-hand-rising {the peak pair current of the rising step lies between 0.5 and 1 times the rail difference over the pair's resistance} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
    set resistance [expr {2 * [bss::fit::ron_ohm_um $fits tt 27 5.5 1.8] / [dict get [bss::sizes::read sky130] w_switch_um]}]
    set ratio [expr {[lindex [end_figures $step_output $held ipair_peak_a] 1] / (2.7 / $resistance)}]
    expr {$ratio >= 0.5 && $ratio <= 1.0 ? "within" : "ratio $ratio"}
} -result within

lassign [bench unpowered $schematic sky130 unpowered.tcl 5.5] unpowered_status unpowered_output unpowered_folder

test unpowered-run-figures {the unpowered bench prints one soa margin} -body {
    list $unpowered_status [llength [figures $unpowered_output soa_margin_v]]
} -result {0 1}

# The unpowered bench's own deck, edited so that after VDD has gone COM steps
# from 0 V to the rail in 10 ns with BOOT VC above it and both outputs at 0 V.
# Both channels must stay off: from 1 us to 10 us after the step the current
# into each output stays below the 1 uA of the ioff row.
test unpowered-com-step {with VDD absent, a step of COM leaves both channels off} -body {
    set file [open [file join $unpowered_folder unpowered.spice]]
    set deck [read $file]
    close $file
    set edits {
        {^rload com 0 100$} {vcom com 0 pwl(0 0 20e-6 0 20.01e-6 {vrail})}
        {^vout0 out0 0 .*$} {vout0 out0 0 0}
        {^vout1 out1 0 .*$} {vout1 out1 0 0}
        {^tran .*$} {tran 1n 30e-6 0 5e-9 uic}
        {^wrdata .*$} {let out0 = abs(i(vout0))
let out1 = abs(i(vout1))
meas tran peak0 max out0 from=21e-6 to=30e-6
meas tran peak1 max out1 from=21e-6 to=30e-6}
        {^save } {save i(vout0) i(vout1) }
    }
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $deck $replacement deck]} {
            error "the unpowered deck has no line for $pattern"
        }
    }
    set peak [probe $unpowered_folder com_step.spice $deck {peak0 peak1}]
    expr {max([dict get $peak peak0], [dict get $peak peak1]) < 1e-6 ? "off" : "OUT0 [dict get $peak peak0] A, OUT1 [dict get $peak peak1] A"}
} -result off

foreach name {step unpowered} {
    file delete -force [file join [temporaryDirectory] tran_$name]
}
cleanupTests
