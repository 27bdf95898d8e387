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

test step-run-figures {the step bench prints a soa margin, a gate peak and a peak pair current for each select change} -body {
    list $step_status [llength [figures $step_output soa_margin_v]] [llength [figures $step_output gate_v]] [llength [figures $step_output ipair_peak_a]]
} -result {0 2 2 2}

# A second measurement of the rising step's gate peak by ngspice's own
# measure on the same deck, taken from OUT1 alone. COM falls towards OUT1 in
# this step, so the two agree only while OUT1 is the lower terminal at the
# peak, which the bench finds from the lower of the two.
test step-run-gate-print {the gate peak of the rising step agrees within 5 mV with ngspice's own measure} -body {
    set file [open [file join $step_folder step.spice]]
    set deck [read $file]
    close $file
    set from [bss::tran::step_time sel_up]
    set until [bss::tran::step_time sel_down]
    set measure "let gate_over_out1 = v(xdut.g1) - v(out1)\nmeas tran gate_peak max gate_over_out1 from=$from to=$until"
    set deck [string map [list "wrdata" "$measure\n* wrdata"] $deck]
    set printed [dict get [probe $step_folder probe.spice $deck gate_peak] gate_peak]
    set bench [lindex [figures $step_output gate_v] 0]
    expr {abs($bench - $printed) <= 0.005 ? "agree" : "bench $bench against $printed"}
} -result agree

# The rail difference of 2.7 V over the incoming pair's resistance at the
# highest fitted gate drive (VGS 5.5 V, source at the lowest rail). COM falls
# while the gate is still rising, so the bench lies between 0.5 and 1 times it.
test step-run-current-hand {the peak pair current of the falling step lies between 0.5 and 1 times the rail difference over the pair's resistance} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
    set resistance [expr {2 * [bss::fit::ron_ohm_um $fits tt 27 5.5 1.8] / [dict get [bss::sizes::read sky130] w_switch_um]}]
    set ratio [expr {[lindex [figures $step_output ipair_peak_a] 0] / (2.7 / $resistance)}]
    expr {$ratio >= 0.5 && $ratio <= 1.0 ? "within" : "ratio $ratio"}
} -result within

# The same hand value for the rising step, in which COM returns from the
# lowest rail to OUT0. The incoming gate settles one headroom drop below the
# fitted drive, and COM rises while the gate is still rising, so the case
# expects the bench between 0.5 and 1 times the hand value here too.
test step-run-current-hand-rising {the peak pair current of the rising step lies between 0.5 and 1 times the rail difference over the pair's resistance} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
    set resistance [expr {2 * [bss::fit::ron_ohm_um $fits tt 27 5.5 1.8] / [dict get [bss::sizes::read sky130] w_switch_um]}]
    set ratio [expr {[lindex [figures $step_output ipair_peak_a] 1] / (2.7 / $resistance)}]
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
