#!/usr/bin/env tclsh
# The rail step bench of mux2, a signoff command bench:
# tclsh benches/step.tcl KIT
#
# OUT0 sits at the kit's highest rail and OUT1 at its lowest, BOOT VC above
# COM, and SEL changes to OUT1 and back. It runs at both ends of the step:
# 1 uF alone on COM, and 100 nF with a resistor that draws 50 mA at the
# highest rail. For each select change it prints soa_margin_v,
# soa_terminal_margin_v, the same without the body junctions, gate_v, the
# peak of the incoming switch gate over its lower channel terminal, and
# ipair_peak_a, the peak current through the incoming pair, and at the
# loaded end t90_ns of the incoming gate over that terminal.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss

proc measure {end circuit inputs column} {
    set times [{*}$column time]
    set com [{*}$column v(com)]
    set sel [{*}$column v(sel)]
    set roles [dict get $circuit roles]
    set devices [dict get $circuit devices]
    set soa [dict get $circuit soa]
    set load [bss::tran::step_end $end text]
    set up [bss::tran::step_end $end sel_up]
    set down [bss::tran::step_end $end sel_down]
    set stop [bss::tran::step_end $end stop]
    set settle [bss::tran::step_end $end settle]
    set lines {}
    foreach {text edge until incoming sense} [list "SEL rising, COM from OUT0 to OUT1" $up $down out1 rise \
            "SEL falling, COM from OUT1 back to OUT0" $down $stop out0 fall] {
        set case "case: $load, $text"
        set rail [{*}$column v($incoming)]

        # COM must have settled by the end of the step
        if {$settle eq ""} {
            bss::tran::check_settled $times $com $rail $until $bss::tran::step_settle "$load, $text"
        } else {
            bss::tran::check_steady $times $com $until $settle [bss::tran::value_at $times $rail $until] $bss::tran::step_settle "$load, $text"
        }

        # the incoming switch gate against its lower channel terminal
        set gate [{*}$column v([dict get $roles $incoming gate])]
        set peak [bss::tran::gate_peak $times $gate $com $rail $edge $until]

        foreach {name skip what} {soa_margin_v {} "least margin" soa_terminal_margin_v VBS "least margin but the body junctions"} {
            lassign [lindex [bss::tran::soa_windows $times $devices $soa $column [list [list $edge $until]] $skip] 0] margin device model pair at
            lappend lines "$case, $what at $device ($model), $pair, at [format %.1f [expr {($at - $edge) * 1e9}]] ns after the edge"
            lappend lines "$name = [format %.6g $margin]"
        }
        lappend lines "$case, the incoming gate against its lower channel terminal, peak at [format %.1f [expr {([lindex $peak 1] - $edge) * 1e9}]] ns after the edge"
        lappend lines "gate_v = [format %.6g [lindex $peak 0]]"

        lassign [bss::tran::peak $times [{*}$column i(v$incoming)] $edge $until] current at
        lappend lines "$case, peak current through the incoming pair at [format %.1f [expr {($at - $edge) * 1e9}]] ns after the edge"
        lappend lines "ipair_peak_a = [format %.6g $current]"

        # t90 where the COM load allows the capacitance
        if {$end eq "loaded"} {
            set over [bss::tran::over_lower $gate $com $rail]
            lappend lines "$case, t90 of the incoming gate over its lower channel terminal"
            lappend lines "t90_ns = [format %.6g [bss::tran::t90 $times $sel $over [dict get $inputs vdd] $sense $edge $until]]"
        }
    }
    return $lines
}

set runs {}
foreach end {held loaded} {
    lappend runs [list step_$end [bss::tran::step_end $end text] [list bss::tran::step_deck $end] [list measure $end]]
}
bss::tran::bench_runs step $argv $runs
