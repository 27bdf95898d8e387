source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set bss_here [file normalize [file dirname [info script]]]
lappend auto_path [file join $bss_here .. .. lib]
package require bss
if {[catch {bss::sizes::read sky130} bss_sizes]} {
    puts stderr "xschemrc: $bss_sizes"
    exit 1
}

proc bss_size {name} {
    return [dict get $::bss_sizes $name]
}

append XSCHEM_LIBRARY_PATH :$bss_here
set netlist_dir [file join $bss_here .. .. build sky130 netlist]
