#!/usr/bin/env tclsh
# The dc bench of mux2, a signoff command bench: tclsh benches/dc.tcl KIT
#
# It runs the deck benches/dc.spice on the netlist that signoff gives it and
# prints ron_ohm, iboot_ua and ioff_ua for each case once the figure has
# settled. A figure that moved between its two readings stops the bench.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss

bss::dc::bench $argv
