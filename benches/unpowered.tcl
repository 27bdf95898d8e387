#!/usr/bin/env tclsh
# The unpowered bench of mux2, a signoff command bench:
# tclsh benches/unpowered.tcl KIT
#
# Channel 0 is on, with BOOT VC above COM, COM loaded by 100 ohm and both
# outputs at the rail. VDD and EN then fall, and the run lasts five time
# constants of the gate hold. The bench prints soa_margin_v from the fall of
# VDD to the end.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss

proc measure {circuit inputs column} {
    set times [{*}$column time]
    set off [bss::tran::unpowered_time vdd_off]
    set stop [bss::tran::unpowered_time stop]
    lassign [lindex [bss::tran::soa_windows $times [dict get $circuit devices] [dict get $circuit soa] $column [list [list $off $stop]]] 0] margin device model pair at
    set line "case: VDD falls at [format %.1f [expr {$off * 1e6}]] us, least margin at $device ($model), $pair, at [format %.2f [expr {$at * 1e6}]] us"
    return [list $line "soa_margin_v = [format %.6g $margin]"]
}

bss::tran::bench unpowered $argv bss::tran::unpowered_deck measure
