package require tcltest
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join $tests_dir .. lib]
package require bss

proc case_root {name} {
    return [file join $::tests_dir cases roots $name]
}

proc case_file {args} {
    return [file join $::tests_dir cases {*}$args]
}

# Scratch files go under build/, never into the checkout, in a folder of
# each test file's own, because the files run at the same time.
set scratch [file join [file dirname $tests_dir] build tests [file rootname [file tail $::argv0]]]
file mkdir $scratch
configure -tmpdir $scratch

# The lines that signoff's header gives a run at one corner of the sky130
# models: the models, .temp TEMP, the parameter line PARAMS and the rails.
proc corner_header {corner temp params} {
    set kit [bss::kit::load sky130]
    return [list {*}[bss::fit::models $kit $corner] ".temp $temp" ".param $params" \
        ".include [file join $::bss::root benches rails_sky130.spice]"]
}

# Runs the plain bench deck benches/BENCH.spice on NETLIST at one corner of
# the sky130 kit, with .temp TEMP and the parameter line PARAMS, in a fresh
# folder named FOLDER, and returns the ngspice log. A missing netlist, a
# failed run or an error line in the log stops the caller.
proc run_deck {bench folder corner temp params netlist} {
    if {![file readable $netlist]} {
        error "the netlist $netlist is missing; run make netlists first"
    }
    set kit [bss::kit::load sky130]
    set folder [file join [temporaryDirectory] $folder]
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $::bss::root benches $bench.spice]]
    set body [lrange [split [read $file] \n] 1 end]
    close $file
    set lines [list "* $bench bench at $corner, $temp C" {*}[corner_header $corner $temp $params] ".include $netlist"]
    set job [dict create name $bench deck "[join [concat $lines $body] \n]\n" spiceinit [bss::fit::spiceinit $kit]]
    set runs [bss::pool::run [list $job] 1 $folder {apply {args {}}}]
    lassign [dict get $runs $bench] worker status
    set file [open [file join $worker $bench.log]]
    set text [read $file]
    close $file
    if {$status != 0 || [llength [bss::fit::log_errors $text]] > 0} {
        error "the $bench bench failed: [lindex [bss::fit::log_errors $text] 0] (status $status)"
    }
    return $text
}

# Runs the command bench benches/SCRIPT for KIT on NETLIST at one corner of
# the sky130 models as signoff runs it, with a header of the corner's
# models, .temp TEMP and the parameter line PARAMS, in a fresh folder named
# FOLDER, and returns {status output folder}.
proc run_command {script folder corner temp params netlist {kit sky130}} {
    set models [bss::kit::load sky130]
    set folder [file join [temporaryDirectory] $folder]
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder header.spice] w]
    puts $file "* $corner, $temp C"
    puts $file [join [corner_header $corner $temp $params] \n]
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts -nonewline $file [bss::fit::spiceinit $models]
    close $file
    regexp {vdd=(\S+)} $params -> vdd
    set saved [array get ::env]
    array set ::env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SPICE_USERINIT_DIR $folder]
    try {
        set status [catch {exec [info nameofexecutable] [file join $::bss::root benches $script] $kit 2>@1} output]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    return [list $status $output $folder]
}

# Runs a command bench on NETLIST with KIT at tt, 27 C, VC and a 4.5 V rail,
# and returns {status output folder}.
proc bench {name netlist {kit sky130} {script tran.tcl} {vc 4.5}} {
    run_command $script tran_$name tt 27 "vdd=3.3 vc=$vc vrail=4.5" $netlist $kit
}

# every value that OUTPUT prints under the figure NAME
proc figures {output name} {
    lmap {all value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] {set value}
}

# The settled clamp of an on channel from the fits, as a dict of the clamp
# voltage and the currents of the reference chain and the follower. The
# reference resistor carries BOOT less n_clamp diode drops, and the follower
# carries what R2 draws beyond R1's share. Each resistor is two segments.
proc settled_clamp {fits sizes corner temp boot} {
    set width [dict get $sizes w_resistor_um]
    foreach {name key} {r1 l_r1_segment_um r2 l_r2_segment_um chain l_reference_segment_um} {
        set ohm($name) [expr {2 * [bss::fit::resistor_ohm $fits $corner $temp $width [dict get $sizes $key]]}]
    }
    set reference 1e-6
    set clamp 4.0
    for {set step 0} {$step < 30} {incr step} {
        set diodes [expr {[dict get $sizes n_clamp] * [bss::fit::scaled_diode_v $fits $corner $temp $reference \
            [dict get $sizes w_clamp_um] [dict get $sizes l_clamp_um]]}]
        set reference [expr {($boot - $diodes) / $ohm(chain)}]
        set follower [expr {max(($boot - $clamp) / $ohm(r2) - $clamp / $ohm(r1), 1e-6)}]
        set clamp [bss::fit::clamp_v $fits $sizes $corner $temp $reference $follower]
    }
    return [dict create clamp $clamp reference $reference follower $follower]
}
