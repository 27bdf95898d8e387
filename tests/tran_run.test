source [file join [file dirname [info script]] common.tcl]

# The tran bench run as signoff runs it, on the mux2 schematic at tt, 27 C,
# VC 4.5 V and a 4.5 V rail, and on netlists that must make it fail.

set schematic [file join $::bss::root build sky130 netlist mux2.spice]

if {![file readable $schematic]} {
    error "the mux2 netlist $schematic is missing; run make netlists first"
}
lassign [bench normal $schematic] status output folder

# the two ends of the COM load as their case lines name them
set resistive "COM load 100 ohm"
set capacitive "COM load 100 ohm and 100 nF"

# The values of figure NAME that OUTPUT prints under case lines of LOAD. A
# figure line before any case line, or a case line that names no load,
# stops the caller.
proc end_figures {output load name} {
    set current ""
    set values {}
    foreach line [split $output \n] {
        if {[string match "case: *" $line]} {
            if {![regexp {^case: (COM load [^,]+), } $line -> current]} {
                error "a case line names no load: $line"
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

test tran-run-figures {at each end the bench prints two vsg, three t90, two qboot and two soa figures, and two bbm figures at the end without capacitance} -body {
    set counts [list $status]
    foreach load [list $resistive $capacitive] {
        lappend counts [lmap name {vsg_v t90_ns bbm_ns qboot_pc soa_margin_v soa_terminal_margin_v} {llength [end_figures $output $load $name]}]
    }
    set counts
} -result {0 {2 3 2 2 1 1} {2 3 0 2 1 1}}

test tran-run-bbm-resistive {every bbm figure follows a case line of the end without capacitance} -body {
    set loads {}
    set current ""
    foreach line [split $output \n] {
        regexp {^case: (COM load [^,]+), } $line -> current
        if {[string match "bbm_ns = *" $line]} {
            lappend loads $current
        }
    }
    set loads
} -result [list $resistive $resistive]

test tran-run-case-lines {every case line names its end, and each end reports its own ngspice run, the end without capacitance first} -body {
    set unnamed {}
    set runs {}
    foreach line [split $output \n] {
        if {![string match "case: *" $line]} {
            continue
        }
        if {![regexp {^case: (COM load 100 ohm|COM load 100 ohm and 100 nF), } $line -> load]} {
            lappend unnamed $line
        } elseif {[regexp {, one ngspice run, \S+ s on one thread$} $line]} {
            lappend runs $load
        }
    }
    list $unnamed $runs
} -result [list {} [list $resistive $capacitive]]

# The hand value of the BOOT charge of a select window, in pC: the charge of
# the incoming switch gates from 0 V to their settled level, from the fits,
# and the charge of Pn, the driver pfet's gate area times the oxide
# capacitance (toxe 11.6 nm, the note Hand values of the device fits) times
# the settled clamp voltage at a BOOT of 9 V.
proc qboot_hand {} {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
    set sizes [bss::sizes::read sky130]
    set hold [expr {2 * [bss::fit::resistor_ohm $fits tt 27 [dict get $sizes w_resistor_um] [dict get $sizes l_hold_segment_um]]}]
    set units [expr {[dict get $sizes w_headroom_um] / [dict get $fits diode_w_um]}]
    set settled [expr {9.0 - [bss::fit::diode_v $fits tt 27 [expr {4.0 / $hold / $units}]]}]
    set gate [expr {2 * [dict get $sizes w_switch_um] * [bss::fit::charge_pc_per_um $fits tt 27 $settled 4.5]}]
    set oxide [expr {3.9 * 8.854e-12 / 11.6e-9 * 1e-12}]
    set clamp [dict get [settled_clamp $fits $sizes tt 27 9.0] clamp]
    set pn [expr {[dict get $sizes w_driver_um] * [dict get $sizes l_driver_um] * $oxide * $clamp * 1e12}]
    return [expr {$gate + $pn}]
}

# This case was written before the driver had its turn-off device, when the
# outgoing driver conducted into its pull-down while R1 turned it off, which
# only adds, so it expects the bench between 1 and 2 times the hand value.
test tran-run-qboot-hand {the BOOT charge of the SEL rising window lies between 1 and 2 times the gate and Pn charges} -body {
    set hand [qboot_hand]
    set ratio [expr {[lindex [end_figures $output $resistive qboot_pc] 0] / $hand}]
    expr {$ratio >= 1.0 && $ratio <= 2.0 ? "within" : "ratio $ratio to $hand pC"}
} -result within

# The same hand value with the turn-off device in the driver. The outgoing
# driver now conducts into its pull-down for a few nanoseconds only, and the
# incoming gate is still a little short of its settled level when the window
# ends, so the bench lies near the hand value, within 0.8 to 1.25 times it.
test tran-run-qboot-hand-turnoff {the BOOT charge of the SEL rising window lies within 0.8 to 1.25 times the gate and Pn charges} -body {
    set hand [qboot_hand]
    set ratio [expr {[lindex [end_figures $output $resistive qboot_pc] 0] / $hand}]
    expr {$ratio >= 0.8 && $ratio <= 1.25 ? "within" : "ratio $ratio to $hand pC"}
} -result within

# The hand estimate charges the two switch gates of channel 0 to 90 % of
# their swing with the driver pfet held at its saturation current. Pn sits the
# clamp voltage below BOOT, and the pfet's source one headroom drop below it,
# the drop taken as a square-law diode through two fitted points. The pfet
# leaves saturation as the gate nears its source, and Pn takes time to fall,
# so the estimate is a lower bound and the bench lies within twice it.
test tran-run-t90-hand {t90 of EN rising lies between 1 and 2 times the constant-current estimate} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
    set sizes [bss::sizes::read sky130]
    set boot 9.0
    set segment [expr {[dict get $sizes w_resistor_um]}]
    set hold [expr {2 * [bss::fit::resistor_ohm $fits tt 27 $segment [dict get $sizes l_hold_segment_um]]}]

    # settled clamp, the reference chain and the follower
    set clamp [dict get [settled_clamp $fits $sizes tt 27 $boot] clamp]

    # headroom drop per unit of 5 um, square law through 25 and 100 uA
    set v25 [bss::fit::diode_v $fits tt 27 25e-6]
    set v100 [bss::fit::diode_v $fits tt 27 100e-6]
    set slope [expr {(sqrt(100e-6) - sqrt(25e-6)) / ($v100 - $v25)}]
    set threshold [expr {$v25 - sqrt(25e-6) / $slope}]
    set units [expr {[dict get $sizes w_headroom_um] / [dict get $fits diode_w_um]}]

    # pfet current where its source-to-gate voltage and the drop agree
    set current 1e-3
    for {set step 0} {$step < 60} {incr step} {
        set drop [expr {$threshold + sqrt($current / $units) / $slope}]
        set vsg [expr {$clamp - $drop}]
        set next [expr {[dict get $sizes w_driver_um] * [bss::fit::driver_ua_per_um $fits tt 27 $vsg] * 1e-6}]
        set current [expr {0.5 * ($current + $next)}]
    }

    # charge of both switch gates to 90 % of the settled gate
    set settled [expr {$boot - [bss::fit::diode_v $fits tt 27 [expr {4.0 / $hold / $units}]]}]
    set charge [expr {2 * [dict get $sizes w_switch_um] * [bss::fit::charge_pc_per_um $fits tt 27 [expr {0.9 * $settled}] 4.5] * 1e-12}]
    set estimate [expr {$charge / $current * 1e9}]

    set ratio [expr {[lindex [end_figures $output $resistive t90_ns] 0] / $estimate}]
    expr {$ratio >= 1.0 && $ratio <= 2.0 ? "within" : "ratio $ratio to $estimate ns"}
} -result within

# The worst device's terminals printed by ngspice itself at the worst
# instant, and the margin of the reported pair worked out from them.
# The margin of DEVICE at AT ns from the terminal voltages that ngspice
# prints on a copy of the deck DECK in FOLDER, for PAIR as the bench names
# it. A terminal that ngspice does not print, or a pair without a formula
# here, stops the caller.
proc printed_margin {folder deck device model pair at} {
    set file [open [file join $folder $deck]]
    set text [read $file]
    close $file

    # the terminals' nets, from the flat view of the netlist
    set netlist [read [set handle [open $::schematic]]]
    close $handle
    set subckts [bss::spice::subckts [bss::spice::cards $netlist $::schematic] $::schematic]
    set portmap [dict create com com out0 out0 out1 out1 boot boot en en sel sel vdd vdd vss 0]
    set table [bss::soa::load sky130]
    set devices [bss::spice::flatten $subckts mux2 xdut $portmap [dict keys $table]]
    set nodes [dict get [lindex [lsearch -inline -index 1 -exact [lmap entry $devices {list $entry [dict get $entry path]}] $device] 0] nodes]
    set limits [dict get $table $model]
    set terminals [dict get $limits terminals]

    set prints {}
    foreach terminal $terminals node $nodes {
        if {$node eq "0"} {
            set volts($terminal) 0.0
        } else {
            lappend prints "meas tran print_$terminal find v($node) at=${at}n"
        }
    }
    set text [string map [list "wrdata" "[join $prints \n]\n* wrdata"] $text]
    set probe [open [file join $folder probe.spice] w]
    puts -nonewline $probe $text
    close $probe
    set here [pwd]
    cd $folder
    catch {exec ngspice -b probe.spice 2>@1} log
    cd $here
    foreach terminal $terminals {
        if {![info exists volts($terminal)] && ![regexp -line "^print_$terminal\\s+=\\s+(\\S+)" $log -> volts($terminal)]} {
            error "ngspice printed no voltage for $terminal"
        }
    }

    # the source of an nfet is its lower channel terminal, of a pfet its higher
    if {$pair eq "V"} {
        lassign $terminals first second
        return [expr {[dict get $limits v] - abs($volts($first) - $volts($second))}]
    }
    if {[dict get $limits kind] eq "pfet"} {
        set source [expr {max($volts(d), $volts(s))}]
        set drain [expr {min($volts(d), $volts(s))}]
    } else {
        set source [expr {min($volts(d), $volts(s))}]
        set drain [expr {max($volts(d), $volts(s))}]
    }
    switch -- $pair {
        VBS {
            return [expr {min([dict get $limits vbs_max] - ($volts(b) - $source), ($volts(b) - $source) - [dict get $limits vbs_min])}]
        }
        VGS {
            return [expr {[dict get $limits vgs] - abs($volts(g) - $source)}]
        }
        VGD {
            return [expr {[dict get $limits vgd] - abs($volts(g) - $drain)}]
        }
        VDS {
            return [expr {[dict get $limits vds] - abs($drain - $source)}]
        }
        default {
            error "no formula here for $pair"
        }
    }
}

test tran-run-soa-print {the soa margin agrees within 5 mV with the terminal voltages that ngspice prints} -body {
    regexp -line {^case: COM load 100 ohm, least margin at (\S+) \((\S+)\), (\w+), at (\S+) ns$} $output -> device model pair at
    set margin [lindex [end_figures $output $resistive soa_margin_v] 0]
    set hand [printed_margin $folder tran_resistive.spice $device $model $pair $at]
    expr {abs($hand - $margin) <= 0.005 ? "agree" : "hand $hand against $margin"}
} -result agree

test tran-run-terminal-print {the margin without the body junctions agrees within 5 mV with the terminal voltages that ngspice prints} -body {
    if {![regexp -line {^case: COM load 100 ohm, least margin but the body junctions at (\S+) \((\S+)\), (\w+), at (\S+) ns$} $output -> device model pair at]} {
        error "the bench printed no case line of the margin without the body junctions"
    }
    set margin [lindex [end_figures $output $resistive soa_terminal_margin_v] 0]
    set hand [printed_margin $folder tran_resistive.spice $device $model $pair $at]
    expr {abs($hand - $margin) <= 0.005 ? "agree" : "$pair: hand $hand against $margin"}
} -result agree

# A deliberate test change on a copy of the netlist. The NAND gates of the
# non-overlap stage take VDD where they took the other channel's detector, so
# each enable follows SEL at once. With that change alone the pull-down MD of
# 80 um discharges the outgoing gate before the incoming one rises, so the
# copy also narrows MD of the driver, which both channels share, to 1 um in
# one finger. The outgoing channel then still conducts when the incoming one
# turns on.
test tran-run-overlap {with both enables overlapping on purpose, bbm is negative in both directions} -body {
    set file [open $schematic]
    set text [read $file]
    close $file
    set copy [file join [temporaryDirectory] mux2_overlap.spice]
    set changed [regsub -all -line {^(XM[PN]C0 \S+) D1 } $text {\1 VDD } text]
    incr changed [regsub -all -line {^(XM[PN]C1 \S+) D0 } $text {\1 VDD } text]
    if {![regsub -line {^(XMD G ENB VSS VSS \S+ L=\S+) W=\S+ nf=\S+ } $text {\1 W=1 nf=1 } text]} {
        error "the netlist has no pull-down XMD from G to VSS"
    }
    set file [open $copy w]
    puts -nonewline $file $text
    close $file
    lassign [bench overlap $copy] status output
    file delete $copy
    list $changed $status [lmap value [figures $output bbm_ns] {expr {$value < 0}}]
} -result {4 0 {1 1}}

# A copy of the netlist whose switch devices are an eighth as wide, about
# 25 ohm for the pair, so that 100 nF on COM charges with a time constant
# near 2 us and COM is still rising when the enable phase of the capacitive
# end ends. The bench must fail there and print no figures.
test tran-run-unsettled {a pair too weak to settle 100 nF within the phase of the forced current stops the bench at the capacitive end} -body {
    set file [open $schematic]
    set text [read $file]
    close $file
    set copy [file join [temporaryDirectory] mux2_narrow_pair.spice]
    set changed [regsub -all -line {^(XM[12] \S+ G S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0\.5) W=2200 nf=22 } $text {\1 W=275 nf=11 } text]
    set file [open $copy w]
    puts -nonewline $file $text
    close $file
    lassign [bench unsettled $copy] status output
    file delete $copy
    list $changed $status [string match "*tran bench: COM load 100 ohm and 100 nF, the run at * could not be measured: COM has not settled by the end of 'COM load 100 ohm and 100 nF, 50 mA from COM to OUT0'*" $output] \
        [llength [figures $output vsg_v]]
} -result {2 1 1 0}

# The least of REF less COM of either limiter over one end's run, from the
# data file that the bench left in FOLDER.
proc reference_dip {folder end} {
    set path [file join $folder tran_$end.dat]
    set file [open $path]
    gets $file head
    close $file
    set column [bss::tran::columns $path [lrange [regexp -all -inline {\S+} $head] 1 end]]
    set com [{*}$column v(com)]
    set least ""
    foreach channel {0 1} {
        foreach reference [{*}$column v(xdut.xchannel$channel.xdriver.xlimiter.ref)] value $com {
            set dip [expr {$reference - $value}]
            if {$least eq "" || $dip < $least} {
                set least $dip
            }
        }
    }
    return $least
}

# The schematic's text and its keeper card as {text model length rest}.
proc keeper_card {} {
    set file [open $::schematic]
    set text [read $file]
    close $file
    if {![regexp -line {^XMK COM COM REF VSS (\S+) L=(\S+) (.*)$} $text -> model length rest]} {
        error "the mux2 netlist has no keeper card"
    }
    return [list $text $model $length $rest]
}

# The least REF less COM of a copy of the schematic whose keeper card is
# replaced by REPLACEMENT, at both ends, with the status of its bench run.
proc keeper_copy {name replacement} {
    set text [lindex [keeper_card] 0]
    regsub -line {^XMK COM COM REF VSS .*$} $text $replacement text
    set copy [file join [temporaryDirectory] mux2_$name.spice]
    set file [open $copy w]
    puts -nonewline $file $text
    close $file
    lassign [bench $name $copy] status output copied
    file delete $copy
    set dips [lmap end {resistive capacitive} {reference_dip $copied $end}]
    file delete -force $copied
    return [list $status $dips]
}

# The keeper MK of each limiter holds REF near COM when the lift capacitor
# drags it down at a turn-off. No row reads REF, so this case stands for the
# keeper's role. With the keeper of W 100 and L 0.5 REF falls 1.66 V and
# 1.85 V below COM at the two ends, with its length doubled 2.11 V and
# 2.38 V, and without it 4.94 V and 4.93 V (single runs of the tran bench at
# this case on copies of the netlist of commit c8a9533).
test limiter-keeper-dip {the keeper holds REF within 1.95 V below COM at both ends, and copies with its length doubled or without it do not} -body {
    set with [lmap end {resistive capacitive} {reference_dip $folder $end}]
    lassign [keeper_card] text model length rest
    set longer [keeper_copy keeper_longer "XMK COM COM REF VSS $model L=[expr {2 * $length}] $rest"]
    set without [keeper_copy keeper_removed {* keeper removed}]
    list [lmap dip $with {expr {$dip > -1.95}}] \
        {*}[lmap result [list $longer $without] {list [lindex $result 0] [lmap dip [lindex $result 1] {expr {$dip > -1.95}}]}]
} -result {{1 1} {0 {0 0}} {0 {0 0}}}

test tran-run-unknown-model {a device that the table does not know stops the bench} -body {
    lassign [bench unknown [case_file spice mux2_unknown_model.spice]] status output
    list $status [string match "*'sky130_fd_pr__diode_pw2nd_05v5', which is neither*" $output]
} -result {1 1}

test tran-run-garbled {a card that cannot be read stops the bench} -body {
    lassign [bench garbled [case_file spice mux2_garbled.spice]] status output
    list $status [string match "*cannot read the parameter 'w='*" $output]
} -result {1 1}

test tran-run-nokit {the made-up kit nokit stops the bench} -body {
    lassign [bench nokit $schematic nokit] status output
    list $status [string match "*unknown kit 'nokit'*" $output]
} -result {1 1}

test tran-run-failed-measure {gates that never rise leave t90 unmeasured, which stops the bench} -body {
    lassign [bench stuck [case_file spice mux2_stuck_gates.spice]] status output
    list $status [string match "*could not be measured*gate rises by only*" $output]
} -result {1 1}

foreach name {normal overlap unsettled unknown garbled nokit stuck} {
    file delete -force [file join [temporaryDirectory] tran_$name]
}
cleanupTests
