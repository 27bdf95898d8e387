source [file join [file dirname [info script]] common.tcl]

set models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__res_xhigh_po}

proc netlist {name} {
    set path [case_file spice $name]
    set file [open $path]
    set text [read $file]
    close $file
    return [bss::spice::subckts [bss::spice::cards $text $path] $path]
}

proc top_devices {name} {
    bss::spice::flatten [netlist $name] top xdut [dict create a na b nb c nc vss 0] $::models
}

test spice-cards-continuation {a continuation line joins its card and a comment is dropped} -body {
    bss::spice::cards "* note\nX1 A B\n+ C model\n\n" text
} -result {{2 {x1 a b  c model}}}

test spice-cards-orphan {a continuation with no card before it fails} -body {
    bss::spice::cards "+ c model\n" text
} -returnCodes error -result {text:1: a continuation line with no card before it}

test spice-flatten-paths {devices are found through two levels with ngspice's names} -body {
    lmap device [top_devices hierarchy.spice] {
        list [dict get $device path] [dict get $device nodes]
    }
} -result {{xdut.x1.xm1 {xdut.mid na xdut.x1.inner 0}} {xdut.x2.xm1 {nb xdut.mid xdut.x2.inner 0}} {xdut.xr {nc xdut.mid 0}}}

test spice-flatten-parameters {a device keeps its parameters} -body {
    dict get [lindex [top_devices hierarchy.spice] 2] params
} -result {w 0.35 l 20 mult 1 m 1}

test spice-flatten-ideal {an ideal element fails} -body {
    top_devices behavioural.spice
} -returnCodes error -match glob -result {line 4: the element 'e1 a vss a vss 2.0' is neither*}

test spice-flatten-unknown-model {a device that the table does not know fails and names its model} -body {
    top_devices unknown_model.spice
} -returnCodes error -match glob -result {*'sky130_fd_pr__diode_pw2nd_05v5', which is neither a subcircuit of the netlist nor a device of the safe-operating-area table}

test spice-flatten-garbled {a parameter with no value fails} -body {
    top_devices garbled_parameter.spice
} -returnCodes error -result {line 3: cannot read the parameter 'w='}

test spice-open-subckt {a subcircuit with no .ends fails} -body {
    netlist open_subckt.spice
} -returnCodes error -match glob -result {*: the subcircuit top has no .ends}

test spice-outside {an element outside any subcircuit fails} -body {
    bss::spice::subckts [bss::spice::cards "xm1 a b c d model w=1\n" text] text
} -returnCodes error -result {text:1: an element outside any subcircuit: 'xm1 a b c d model w=1'}

test spice-dot-card {an unknown dot card fails} -body {
    bss::spice::subckts [bss::spice::cards ".subckt top a\n.model x nmos\n.ends\n" text] text
} -returnCodes error -result {text:2: cannot parse '.model x nmos'}

test spice-wrong-port-count {an instance with a node too few fails} -body {
    bss::spice::flatten [bss::spice::subckts [bss::spice::cards ".subckt top a b\nx1 a cell\n.ends\n.subckt cell p q\n.ends\n" text] text] top xdut {a a b b} {}
} -returnCodes error -result {line 2: x1 gives 1 nodes to cell, which has 2 ports}

test spice-number {numbers with engineering suffixes read} -body {
    lmap text {20u 0.35 1meg 2.5k 1e-6 100n} {format %.6g [bss::spice::number $text]}
} -result {2e-05 0.35 1e+06 2500 1e-06 1e-07}

test spice-number-garbled {a value that is not a number fails} -body {
    bss::spice::number 2,5u
} -returnCodes error -result {'2,5u' is not a number}

cleanupTests
