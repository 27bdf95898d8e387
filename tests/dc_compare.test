source [file join [file dirname [info script]] common.tcl]

# The dc bench against the bench that it replaced, at the worst case of
# each of the rows ron, ioff and iboot, within 0.5 % for ron_ohm and 1 nA
# for the currents. The earlier figures are fixtures from the signoff run
# at commit bab1600. Where they disagree, an operating point of the held
# states is the second simulation. Three bench runs of about 15 s each.

set netlist [file join $::bss::root build sky130 netlist mux2.spice]
if {![file readable $netlist]} {
    error "the mux2 netlist $netlist is missing; run make netlists first"
}

# case lines and their figures, as a dict from {case name} to the value
proc parse_figures {text} {
    set figures [dict create]
    foreach {all case name value} [regexp -all -inline -line {^case: (.*)\n(ron_ohm|ioff_ua|iboot_ua) = (\S+)$} $text] {
        dict set figures [list $case $name] $value
    }
    return $figures
}

proc earlier {case} {
    set file [open [file join $::tests_dir fixtures dc_before $case.txt]]
    set text [read $file]
    close $file
    return [parse_figures $text]
}

proc now {corner temp vc vrail vdd} {
    lassign [run_command dc.tcl dc_$corner $corner $temp "vdd=$vdd vc=$vc vrail=$vrail" $::netlist] status output
    if {$status != 0} {
        error "the dc bench failed at $corner: $output"
    }
    return [parse_figures $output]
}

# The figures of NAME that differ by more than LIMIT, a fraction of the
# earlier figure or an amount in its unit. Both sides must hold the same
# cases.
proc disagreements {now earlier name kind limit} {
    set keys [lsort [dict keys [dict filter $now script {key value} {expr {[lindex $key 1] eq $name}}]]]
    set before [lsort [dict keys [dict filter $earlier script {key value} {expr {[lindex $key 1] eq $name}}]]]
    if {$keys ne $before || [llength $keys] == 0} {
        error "the two benches print different cases of $name"
    }
    set found {}
    foreach key $keys {
        set value [dict get $now $key]
        set reference [dict get $earlier $key]
        set allowed [expr {$kind eq "fraction" ? $limit * abs($reference) : $limit}]
        if {abs($value - $reference) > $allowed} {
            lappend found "[lindex $key 0]: $value against $reference"
        }
    }
    return $found
}

set ron_now [now fs 125 4.5 4.5 3.6]
set ioff_now [now sf 125 5.5 1.8 3.0]
set iboot_now [now ff 125 5.5 4.5 3.6]

test dc-compare-ron {ron at fs, 125 C, VC 4.5 V and a 4.5 V rail within 0.5 % of the earlier bench} -body {
    disagreements $ron_now [earlier fs_temp_125_vc_4.5_vrail_4.5] ron_ohm fraction 0.005
} -result {}

test dc-compare-iboot {iboot at ff, 125 C, VC 5.5 V and a 4.5 V rail within 1 nA of the earlier bench} -body {
    disagreements $iboot_now [earlier ff_temp_125_vc_5.5_vrail_4.5] iboot_ua absolute 0.001
} -result {}

test dc-compare-ioff {ioff at sf, 125 C, VC 5.5 V and a 1.8 V rail within 1 nA of the earlier bench} -body {
    disagreements $ioff_now [earlier sf_temp_125_vc_5.5_vrail_1.8] ioff_ua absolute 0.001
} -result {}

# The second simulation of the held states without VDD: one operating
# point for each pairing, because the operating point of all four copies in
# one deck ran a res_xhigh_po body out of range.
test dc-compare-ioff-operating-point {ioff with VDD absent at sf, 125 C, VC 5.5 V and a 1.8 V rail within 1 nA of an operating point} -body {
    set kit [bss::kit::load sky130]
    set folder [file join [temporaryDirectory] operating_point]
    file delete -force $folder
    file mkdir $folder
    set file [open [case_file dc_held_op.spice]]
    set body [lrange [split [read $file] \n] 1 end]
    close $file
    set pairings {
        a 0 {rail_low} "COM at 0 V, off output at the lowest rail"
        b 0 {rail_high} "COM at 0 V, off output at the highest rail"
        c {rail_high} {rail_low} "COM at the highest rail, off output at the lowest rail"
        d {rail_high} {rail_high} "COM at the highest rail, off output at the highest rail"
    }
    set jobs {}
    foreach {pairing com out rails} $pairings {
        set lines [list "* held state $pairing of mux2 at sf, 125 C" {*}[corner_header sf 125 "vdd=3.0 vc=5.5 vrail=1.8"]]
        lappend lines ".param held_com={$com} held_out={$out}" ".include $netlist"
        lappend jobs [dict create name $pairing deck "[join [concat $lines $body] \n]\n" spiceinit [bss::fit::spiceinit $kit]]
    }
    set runs [bss::pool::run $jobs 1 $folder {apply {args {}}}]

    set found {}
    set compared 0
    foreach {pairing com out rails} $pairings {
        lassign [dict get $runs $pairing] worker status
        set file [open [file join $worker $pairing.log]]
        set text [read $file]
        close $file
        # On the way to the operating point ngspice reports a singular matrix
        # and a power out of range in the res_xhigh_po body, and steps past
        # both with gmin and source stepping. Only these two are let through,
        # and a wrong state would fail the comparison below.
        set errors [lsearch -all -inline -not -regexp [bss::fit::log_errors $text] {^Warning: singular matrix|^Error: \S+, \S+ out of range for \^$}]
        if {$status != 0 || [llength $errors] > 0} {
            error "the operating point of $pairing failed: [lindex $errors 0]"
        }
        foreach {into label} {out0 "current into OUT0" out1 "current into OUT1" com "current into COM due to one channel, half of both"} {
            if {![regexp -line "^$into (\\S+)\$" $text -> reference]} {
                error "the operating point of $pairing printed no current into $into"
            }
            set key [list "VDD at 0 V, $rails, $label" ioff_ua]
            set value [dict get $ioff_now $key]
            incr compared
            if {abs($value - $reference) > 0.001} {
                lappend found "[lindex $key 0]: $value against $reference"
            }
        }
    }
    list $compared $found
} -result {12 {}}

cleanupTests
