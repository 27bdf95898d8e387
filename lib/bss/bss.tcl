package require Tcl 8.6

namespace eval bss {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {kit sizes layout netlist pool fit spice soa tran dc} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide bss 0.1
