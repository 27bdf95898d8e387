#!/usr/bin/env tclsh
# The tran bench of mux2, a signoff command bench: tclsh benches/tran.tcl KIT
#
# It reads the netlist that signoff gives it, finds every device and the two
# channels whatever the netlist's naming, runs the switching sequence in one
# ngspice transient on one thread and prints vsg_v, t90_ns, bbm_ns and
# soa_margin_v, each after a case line.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss

proc fail {message} {
    puts stderr "tran bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; signoff sets it for a command bench"
    }
    return $::env($name)
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/tran.tcl KIT"
}
set kit [lindex $argv 0]
set netlist [environment SIGNOFF_NETLIST]
set header [environment SIGNOFF_HEADER]
set folder [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]
set top mux2

# devices and channels of the netlist
if {[catch {
    set soa [bss::soa::load $kit]
    set file [open $netlist]
    set text [read $file]
    close $file
    set subckts [bss::spice::subckts [bss::spice::cards $text $netlist] $netlist]
    if {![dict exists $subckts $top]} {
        error "the netlist defines no subcircuit $top"
    }
    set ports [dict get $subckts $top ports]
    set expected {com out0 out1 boot en sel vdd vss}
    if {$ports ne $expected} {
        error "$top has the ports [join $ports], not [join $expected]"
    }
    set nets [lreplace $ports end end 0]
    set portmap [dict create]
    foreach port $ports net $nets {
        dict set portmap $port $net
    }
    set devices [bss::spice::flatten $subckts $top xdut $portmap [dict keys $soa]]
    foreach device $devices {
        bss::soa::check_length [dict get $soa [dict get $device model]] [dict get $device params] [dict get $device path]
    }
    set roles [bss::tran::roles $devices $soa {out0 out1}]
} message]} {
    fail $message
}

# one run of the sequence
set data tran.dat
if {[catch {bss::tran::deck $header $netlist $top $nets $devices $soa $roles $data} result]} {
    fail $result
}
lassign $result deck vectors
set path [file join $folder tran.spice]
set file [open $path w]
puts -nonewline $file $deck
close $file

set start [clock milliseconds]
set log [file join $folder tran.log]
if {[catch {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b tran.spice > $log 2>@1} message]
    cd $here
}]} {
    fail "ngspice could not start: $message"
}
set file [open $log]
set text [read $file]
close $file
set errors [bss::fit::log_errors $text]
if {$status != 0 || [llength $errors] > 0} {
    fail "ngspice failed: [expr {[llength $errors] ? [lindex $errors 0] : $message}] (see $log)"
}
set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

# figures
if {[catch {
    set columns [bss::tran::read_columns [file join $folder $data] [llength $vectors]]
    set times [lindex $columns 0]
    set index 1
    foreach vector $vectors {
        set series($vector) [lindex $columns $index]
        incr index
    }
    set column [list apply {{name} {
        upvar #0 series series
        if {![info exists series($name)]} {
            error "the run wrote no $name"
        }
        return $series($name)
    }}]

    set lines {}
    set en_on [bss::tran::time en_on]
    set sel_up [bss::tran::time sel_up]
    set sel_down [bss::tran::time sel_down]
    set en_off [bss::tran::time en_off]
    set from [bss::tran::time soa_from]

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
        lappend lines "case: driver of [string toupper $output], BOOT less its pfet gate, peak at [format %.1f [expr {[lindex $peak 1] * 1e9}]] ns"
        lappend lines "vsg_v = [format %.6g [lindex $peak 0]]"
    }

    # t90 of every edge that turns a channel on
    set g0 [{*}$column v([dict get $roles out0 gate])]
    set g1 [{*}$column v([dict get $roles out1 gate])]
    foreach {text control gate sense edge settled} [list \
        "EN rising, channel 0 turning on" [{*}$column v(en)] $g0 rise $en_on $sel_up \
        "SEL rising, channel 1 turning on" [{*}$column v(sel)] $g1 rise $sel_up $sel_down \
        "SEL falling, channel 0 turning on" [{*}$column v(sel)] $g0 fall $sel_down $en_off] {
        lappend lines "case: $text"
        lappend lines "t90_ns = [format %.6g [bss::tran::t90 $times $control $gate $vdd $sense $edge $settled]]"
    }

    # break-before-make, from the currents into OUT0 and OUT1
    set i0 [lmap value [{*}$column i(vout0)] {expr {-$value}}]
    set i1 [lmap value [{*}$column i(vout1)] {expr {-$value}}]
    lappend lines "case: SEL rising, channel 0 to channel 1"
    lappend lines "bbm_ns = [format %.6g [bss::tran::bbm $times $i0 $i1 $sel_up $sel_down]]"
    lappend lines "case: SEL falling, channel 1 to channel 0"
    lappend lines "bbm_ns = [format %.6g [bss::tran::bbm $times $i1 $i0 $sel_down $en_off]]"

    # the least safe-operating-area margin of any device
    lassign [bss::tran::soa_margin $times $devices $soa $column $from] margin device model pair at
    lappend lines "case: least margin at $device ($model), $pair, at [format %.1f [expr {$at * 1e9}]] ns"
    lappend lines "soa_margin_v = [format %.6g $margin]"
} message]} {
    fail "the run at $folder could not be measured: $message"
}

puts "case: one ngspice run of the sequence, $seconds s on one thread"
puts [join $lines \n]
