#!/usr/bin/env tclsh
# The rail step bench of mux2, a signoff command bench:
# tclsh benches/step.tcl KIT
#
# OUT0 sits at the kit's highest rail and OUT1 at its lowest, with 1 uF on
# COM and BOOT VC above COM. SEL changes to OUT1 and back, and each step lasts
# until COM has settled within 1 % of the new rail. The bench prints, for
# each step, soa_margin_v, gate_v, the peak of the incoming switch gate over
# its lower channel terminal, and ipair_peak_a, the peak current through the
# incoming pair.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss

proc measure {circuit inputs column} {
    set times [{*}$column time]
    set com [{*}$column v(com)]
    set roles [dict get $circuit roles]
    set up [bss::tran::step_time sel_up]
    set down [bss::tran::step_time sel_down]
    set stop [bss::tran::step_time stop]
    set lines {}
    foreach {text edge until incoming} [list "SEL rising, COM from OUT0 to OUT1" $up $down out1 \
            "SEL falling, COM from OUT1 back to OUT0" $down $stop out0] {

        # COM must have settled on the new rail by the end of the step
        bss::tran::check_settled $times $com [{*}$column v($incoming)] $until $bss::tran::step_settle $text

        # the incoming switch gate against its lower channel terminal
        set gate [{*}$column v([dict get $roles $incoming gate])]
        set peak [bss::tran::gate_peak $times $gate $com [{*}$column v($incoming)] $edge $until]

        lassign [lindex [bss::tran::soa_windows $times [dict get $circuit devices] [dict get $circuit soa] $column [list [list $edge $until]]] 0] margin device model pair at
        lappend lines "case: $text, least margin at $device ($model), $pair, at [format %.1f [expr {($at - $edge) * 1e9}]] ns after the edge"
        lappend lines "soa_margin_v = [format %.6g $margin]"
        lappend lines "case: $text, the incoming gate against its lower channel terminal, peak at [format %.1f [expr {([lindex $peak 1] - $edge) * 1e9}]] ns after the edge"
        lappend lines "gate_v = [format %.6g [lindex $peak 0]]"

        lassign [bss::tran::peak $times [{*}$column i(v$incoming)] $edge $until] current at
        lappend lines "case: $text, peak current through the incoming pair at [format %.1f [expr {($at - $edge) * 1e9}]] ns after the edge"
        lappend lines "ipair_peak_a = [format %.6g $current]"
    }
    return $lines
}

bss::tran::bench step $argv bss::tran::step_deck measure
