#!/usr/bin/env tclsh
# The tran bench of mux2, a signoff command bench: tclsh benches/tran.tcl KIT
#
# It reads the netlist that signoff gives it, finds every device and the two
# channels whatever the netlist's naming, and runs the switching sequence at
# both ends of the COM load, 100 ohm alone and 100 ohm with 100 nF, in one
# ngspice transient each, one after the other on one thread. For each end it
# prints vsg_v, t90_ns, qboot_pc, soa_margin_v and soa_terminal_margin_v,
# the least margin but the body junctions, and at the end without
# capacitance bbm_ns, each after a case line that names the end. A phase
# whose COM has not settled stops the bench.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss

proc measure {end circuit inputs column} {
    dict with circuit {}
    set vdd [dict get $inputs vdd]
    set load [bss::tran::end $end text]
    set times [{*}$column time]
    set lines {}
    set en_on [bss::tran::end $end en_on]
    set sel_up [bss::tran::end $end sel_up]
    set sel_down [bss::tran::end $end sel_down]
    set en_off [bss::tran::end $end en_off]
    set from [bss::tran::end $end soa_from]

    # COM settled at the end of every phase
    bss::tran::check_phases $end $times [{*}$column v(com)] [{*}$column v(out0)]

    # driver source-to-gate voltage, BOOT less Pn, over the run
    foreach output {out0 out1} {
        set pn [dict get $roles $output pn]
        set peak ""
        foreach time $times boot [{*}$column v(boot)] gate [{*}$column v($pn)] {
            if {$time < $from} {
                continue
            }
            set value [expr {$boot - $gate}]
            if {$peak eq "" || $value > [lindex $peak 0]} {
                set peak [list $value $time]
            }
        }
        lappend lines "case: $load, driver of [string toupper $output], BOOT less its pfet gate, peak at [format %.1f [expr {[lindex $peak 1] * 1e9}]] ns"
        lappend lines "vsg_v = [format %.6g [lindex $peak 0]]"
    }

    # t90 of every edge that turns a channel on
    set g0 [{*}$column v([dict get $roles out0 gate])]
    set g1 [{*}$column v([dict get $roles out1 gate])]
    set en [{*}$column v(en)]
    set sel [{*}$column v(sel)]
    foreach {text control gate sense edge settled} [list \
        "EN rising, channel 0 turning on" $en $g0 rise $en_on $sel_up \
        "SEL rising, channel 1 turning on" $sel $g1 rise $sel_up $sel_down \
        "SEL falling, channel 0 turning on" $sel $g0 fall $sel_down $en_off] {
        lappend lines "case: $load, $text"
        lappend lines "t90_ns = [format %.6g [bss::tran::t90 $times $control $gate $vdd $sense $edge $settled]]"
    }

    # break-before-make, from the currents into OUT0 and OUT1, where no
    # capacitor on COM stretches the break
    if {[bss::tran::end $end farad] == 0} {
        set i0 [lmap value [{*}$column i(vout0)] {expr {-$value}}]
        set i1 [lmap value [{*}$column i(vout1)] {expr {-$value}}]
        lappend lines "case: $load, SEL rising, channel 0 to channel 1"
        lappend lines "bbm_ns = [format %.6g [bss::tran::bbm $times $i0 $i1 $sel_up $sel_down]]"
        lappend lines "case: $load, SEL falling, channel 1 to channel 0"
        lappend lines "bbm_ns = [format %.6g [bss::tran::bbm $times $i1 $i0 $sel_down $en_off]]"
    }

    # charge from BOOT in the window of each select edge
    set boot [lmap value [{*}$column i(vboot)] {expr {-$value}}]
    set edges [list [list $en_on en] [list $sel_up sel] [list $sel_down sel] [list $en_off en]]
    foreach window [bss::tran::windows $edges 200e-9] {
        lassign $window start until
        lappend lines "case: $load, BOOT charge from [format %.0f [expr {$start * 1e9}]] to [format %.0f [expr {$until * 1e9}]] ns, one turn-off and one turn-on"
        lappend lines "qboot_pc = [format %.6g [bss::tran::charge $times $boot $start $until]]"
    }

    # the least safe-operating-area margin of any device, and the same
    # without the body junctions
    foreach {name skip what} {soa_margin_v {} "least margin" soa_terminal_margin_v VBS "least margin but the body junctions"} {
        lassign [bss::tran::soa_margin $times $devices $soa $column $from $skip] margin device model pair at
        lappend lines "case: $load, $what at $device ($model), $pair, at [format %.3f [expr {$at * 1e9}]] ns"
        lappend lines "$name = [format %.6g $margin]"
    }
    return $lines
}

set runs {}
foreach end {resistive capacitive} {
    lappend runs [list tran_$end [bss::tran::end $end text] [list bss::tran::tran_deck $end] [list measure $end]]
}
bss::tran::bench_runs tran $argv $runs
