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

proc fail {message} {
    puts stderr "unpowered bench: $message"
    exit 1
}

if {[catch {
    set inputs [bss::tran::inputs $argv "tclsh benches/unpowered.tcl KIT"]
    dict with inputs {}
    set circuit [bss::tran::circuit $kit $netlist]
    lassign [bss::tran::unpowered_deck $header $netlist $circuit unpowered.dat] deck vectors
    set seconds [bss::tran::simulate $folder unpowered $deck]
} message]} {
    fail $message
}

if {[catch {
    set column [bss::tran::columns [file join $folder unpowered.dat] $vectors]
    set times [{*}$column time]
    set off [bss::tran::unpowered_time vdd_off]
    set stop [bss::tran::unpowered_time stop]
    lassign [lindex [bss::tran::soa_windows $times [dict get $circuit devices] [dict get $circuit soa] $column [list [list $off $stop]]] 0] margin device model pair at
    set line "case: VDD falls at [format %.1f [expr {$off * 1e6}]] us, least margin at $device ($model), $pair, at [format %.2f [expr {$at * 1e6}]] us"
} message]} {
    fail "the run at $folder could not be measured: $message"
}

puts "case: one ngspice run, [format %.1f $seconds] s on one thread"
puts $line
puts "soa_margin_v = [format %.6g $margin]"
