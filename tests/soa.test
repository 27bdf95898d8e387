source [file join [file dirname [info script]] common.tcl]

set table [bss::soa::load sky130]
set nfet [dict get $table sky130_fd_pr__nfet_g5v0d10v5]
set pfet [dict get $table sky130_fd_pr__pfet_g5v0d10v5]
set resistor [dict get $table sky130_fd_pr__res_xhigh_po]
set capacitor [dict get $table sky130_fd_pr__cap_mim_m3_1]

# the least margin at one instant, rounded for comparison
proc least {entry d g s b} {
    lassign [bss::soa::margin $entry [dict create d $d g $g s $s b $b]] value pair
    list [format %.3f $value] $pair
}

# tables

test soa-load-sky130 {the sky130 table knows the four devices of the mux2} -body {
    lsort [dict keys $table]
} -result {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__res_xhigh_po}

test soa-load-sg13g2 {the sg13g2 table holds the documented gate limit and its length} -body {
    set entry [dict get [bss::soa::load sg13g2] sg13_hv_nmos]
    list [dict get $entry vgs] [dict get $entry l_min]
} -result {3.3 0.6}

test soa-load-nokit {the made-up kit nokit fails} -body {
    bss::soa::load nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test soa-load-missing {a kit without a table fails} -body {
    bss::soa::load sky130 [case_root good]
} -returnCodes error -match glob -result {safe-operating-area table */good/kits/sky130/soa.tcl is missing}

test soa-load-garbled {a limit that is not a number fails} -body {
    bss::soa::load sky130 [case_root garbled_soa]
} -returnCodes error -match glob -result {*sky130_fd_pr__nfet_g5v0d10v5 vds '11,0' is not a number}

test soa-load-unknown-kind {a device of an unknown kind fails} -body {
    bss::soa::load sky130 [case_root unknown_kind_soa]
} -returnCodes error -match glob -result {*sky130_fd_pr__diode_pw2nd_05v5 is of the unknown kind 'diode'}

# the must-pass and must-fail cases of the plan

test soa-off-device-holds-10v {an off nfet holding 10 V from drain to source with its gate at its source passes} -body {
    expr {[lindex [least $nfet 10 0 0 0] 0] >= 0}
} -result 1

test soa-switch-gate-5p6 {a switch gate 5.6 V above its lower terminal fails} -body {
    least $nfet 4.5 10.0 4.4 0
} -result {-0.100 VGS}

# nfet, just inside and just past each limit

test soa-nfet-vgs {the nfet gate 5.49 V and 5.51 V above its source, with its body at its source, which is itself the VBS limit} -body {
    list [least $nfet 1 5.49 0 0] [least $nfet 1 5.51 0 0]
} -result {{0.000 VBS} {-0.010 VGS}}

test soa-nfet-vgs-inside {the nfet gate 5.49 V above its source, with its body 1 V below} -body {
    least $nfet 1 5.49 0 -1
} -result {0.010 VGS}

test soa-nfet-vgs-below {the nfet gate 5.51 V below its source with its body 6 V below, which breaks the body limit more} -body {
    least $nfet 6 0.49 6 0
} -result {-0.500 VBS}

test soa-nfet-vgs-below-alone {the nfet gate 5.51 V below its source with its body 5 V below} -body {
    least $nfet 6 0.49 6 1.0
} -result {-0.010 VGS}

test soa-nfet-source-swaps {the lower channel terminal is the source whichever terminal it is} -body {
    list [least $nfet 0 5.51 1 0] [least $nfet 1 5.51 0 0]
} -result {{-0.010 VGS} {-0.010 VGS}}

test soa-nfet-vgd {the nfet gate 11.01 V below its drain with its source 5 V below the gate} -body {
    least $nfet 16.01 5.0 0 0
} -result {-5.010 VDS}

test soa-nfet-vgd-source-high {the nfet gate 11.01 V below its drain and 6.51 V below its source} -body {
    least $nfet 10.0 -1.01 5.5 0
} -result {-1.010 VGS}

test soa-nfet-vgd-alone {the nfet gate 11.01 V below its drain, inside every other limit} -body {
    least $nfet 10.0 -1.01 4.0 0
} -result {-0.010 VGD}

test soa-nfet-vds {the nfet channel at 11.01 V} -body {
    least $nfet 11.01 5.5 0 0
} -result {-0.010 VDS}

test soa-nfet-body-above {the nfet body 0.01 V above its source} -body {
    least $nfet 2 1 1 1.01
} -result {-0.010 VBS}

test soa-nfet-body-below {the nfet body 5.51 V below its source} -body {
    least $nfet 7 6 6 0.49
} -result {-0.010 VBS}

# pfet

test soa-pfet-vgs {the pfet gate 5.49 V and 5.51 V below its source, with its body at its source, which is itself the VBS limit} -body {
    list [least $pfet 0 4.51 10 10] [least $pfet 0 4.49 10 10]
} -result {{0.000 VBS} {-0.010 VGS}}

test soa-pfet-vgs-inside {the pfet gate 5.49 V below its source, with its body 1 V above} -body {
    least $pfet 0 4.51 10 11
} -result {0.010 VGS}

test soa-pfet-body-below {the pfet body 0.01 V below its source} -body {
    least $pfet 5 8 9 8.99
} -result {-0.010 VBS}

test soa-pfet-body-above {the pfet body 5.51 V above its source} -body {
    least $pfet 3 4 4 9.51
} -result {-0.010 VBS}

test soa-pfet-vgd {the pfet gate 11.01 V above its drain} -body {
    least $pfet 0 11.01 10 11.01
} -result {-0.010 VGD}

# resistor and capacitor

test soa-resistor-voltage {a res_xhigh_po segment holding 5.01 V} -body {
    lassign [bss::soa::margin $resistor [dict create r0 5.01 r1 0 sub 0] 1e-6 0.35] value pair
    list [format %.3f $value] $pair
} -result {-0.010 V}

test soa-resistor-current {a segment of 0.35 um carrying 500.1 uA per um of width} -body {
    set current [expr {500.1e-6 * 0.35}]
    lassign [bss::soa::margin $resistor [dict create r0 2.0 r1 0 sub 0] $current 0.35] value pair
    list [expr {$value < 0}] $pair
} -result {1 I}

test soa-resistor-current-inside {a segment carrying 499.9 uA per um passes} -body {
    set current [expr {499.9e-6 * 0.35}]
    expr {[lindex [bss::soa::margin $resistor [dict create r0 2.0 r1 0 sub 0] $current 0.35] 0] > 0}
} -result 1

test soa-resistor-capacitive {a segment with nothing across it and a capacitive current of 1 uA keeps its voltage margin} -body {
    lassign [bss::soa::margin $resistor [dict create r0 7.0 r1 7.0 sub 0] 1e-6 0.35] value pair
    list [format %.3f $value] $pair
} -result {5.000 V}

test soa-resistor-capacitive-run {over a run the same segment keeps its voltage margin, and a current past the limit is still judged} -body {
    set limit [expr {500e-6 * 0.35}]
    set inside [bss::soa::least $resistor [dict create r0 {7.0 7.0} r1 {7.0 6.0} sub {}] 2 0 {1e-6 1e-6} 0.35]
    set past [bss::soa::least $resistor [dict create r0 {7.0 7.0} r1 {7.0 6.0} sub {}] 2 0 [list 1e-6 [expr {1.01 * $limit}]] 0.35]
    list [format %.3f [lindex $inside 0]] [lindex $inside 1] [format %.3f [lindex $past 0]] [lindex $past 1]
} -result {4.000 V -0.010 I}

test soa-resistor-no-current {a resistor with a current limit and no current fails} -body {
    bss::soa::margin $resistor [dict create r0 2.0 r1 0 sub 0]
} -returnCodes error -result {a resistor with a current limit needs its current and width}

test soa-capacitor {a bridging capacitor holding 5.01 V} -body {
    lassign [bss::soa::margin $capacitor [dict create c0 5.01 c1 0]] value pair
    list [format %.3f $value] $pair
} -result {-0.010 V}

test soa-missing-terminal {a device without a terminal's voltage fails} -body {
    bss::soa::margin $nfet [dict create d 1 g 1 s 0]
} -returnCodes error -result {no voltage for the terminal b}

# the least of several limits, in both orders

test soa-least-first {the gate limit is picked when it is the least} -body {
    least $nfet 10.8 5.7 0 0
} -result {-0.200 VGS}

test soa-least-second {the channel limit is picked when it is the least} -body {
    least $nfet 11.3 5.4 0 0
} -result {-0.300 VDS}

# the least margin over a run

# the point-by-point least of margin, as least must find it
proc pointwise {entry series count first {current ""} {width ""}} {
    set found ""
    for {set index $first} {$index < $count} {incr index} {
        set volts [dict create]
        dict for {terminal values} $series {
            dict set volts $terminal [expr {[llength $values] ? [lindex $values $index] : 0.0}]
        }
        set here [expr {$current eq "" ? "" : [lindex $current $index]}]
        lassign [bss::soa::margin $entry $volts $here $width] value pair
        if {$found eq "" || $value < [lindex $found 0]} {
            set found [list $value $pair $index]
        }
    }
    return $found
}

# fixed seed, so the draw repeats
proc draws {count low high} {
    lmap index [lrepeat $count 0] {expr {$low + ($high - $low) * rand()}}
}

test soa-run-fets {over 400 drawn points an nfet and a pfet give the same least as margin at each point} -body {
    expr {srand(20261221)}
    set results {}
    foreach entry [list $nfet $pfet] {
        set series [dict create d [draws 400 -1 8] g [draws 400 -1 8] s [draws 400 -1 8] b [draws 400 -1 8]]
        lappend results [expr {[bss::soa::least $entry $series 400 0] eq [pointwise $entry $series 400 0]}]
    }
    set results
} -result {1 1}

test soa-run-resistor {over 400 drawn points a resistor with a current limit gives the same least as margin at each point} -body {
    expr {srand(20261222)}
    set series [dict create r0 [draws 400 -1 6] r1 [draws 400 -1 6] sub {}]
    set current [draws 400 -2e-4 2e-4]
    expr {[bss::soa::least $resistor $series 400 0 $current 0.35] eq [pointwise $resistor $series 400 0 $current 0.35]}
} -result 1

test soa-run-capacitor {over 400 drawn points a capacitor gives the same least as margin at each point} -body {
    expr {srand(20261223)}
    set series [dict create c0 [draws 400 -1 6] c1 [draws 400 -1 6]]
    expr {[bss::soa::least $capacitor $series 400 0] eq [pointwise $capacitor $series 400 0]}
} -result 1

test soa-run-worst-early {the worse point is found when it comes first} -body {
    bss::soa::least $nfet [dict create d {1 1 1} g {5.7 5.6 2} s {0 0 0} b {}] 3 0
} -result {-0.20000000000000018 VGS 0}

test soa-run-worst-late {the worse point is found when it comes last} -body {
    bss::soa::least $nfet [dict create d {1 1 1} g {5.6 2 5.7} s {0 0 0} b {}] 3 0
} -result {-0.20000000000000018 VGS 2}

test soa-run-tie {of two equal points the first is kept} -body {
    lindex [bss::soa::least $nfet [dict create d {1 1 1} g {2 5.7 5.7} s {0 0 0} b {}] 3 0] 2
} -result 1

test soa-run-window {points before the first and from the count on are left out} -body {
    bss::soa::least $nfet [dict create d {1 1 1 1} g {9 2 2 9} s {0 0 0 0} b {}] 3 1
} -result {0.0 VBS 1}

test soa-run-short {a terminal with fewer values than the run fails} -body {
    bss::soa::least $nfet [dict create d {1 1} g {2 2 2} s {0 0 0} b {}] 3 0
} -returnCodes error -result {the terminal d has 2 values where the run has 3}

test soa-run-garbled {a value that is not a number fails} -body {
    bss::soa::least $nfet [dict create d {1 x 1} g {2 2 2} s {0 0 0} b {}] 3 0
} -returnCodes error -match glob -result {*non-numeric*}

test soa-run-missing {a device without a terminal's values fails} -body {
    bss::soa::least $nfet [dict create d {1} g {1} s {0}] 1 0
} -returnCodes error -result {no voltage for the terminal b}

# the least margin with the body junctions left out

test soa-skip-body {a body 0.6 V above its source is left out, and the gate 5.49 V above the source sets the margin} -body {
    set found [bss::soa::least $nfet [dict create d {1 1} g {2 5.49} s {0 0} b {0.6 0.6}] 2 0 "" "" VBS]
    list [format %.3f [lindex $found 0]] [lindex $found 1] [lindex $found 2]
} -result {0.010 VGS 1}

test soa-skip-body-judged {without the skip the same body sets the margin} -body {
    set found [bss::soa::least $nfet [dict create d {1 1} g {2 5.49} s {0 0} b {0.6 0.6}] 2 0]
    list [format %.3f [lindex $found 0]] [lindex $found 1]
} -result {-0.600 VBS}

test soa-skip-body-past {with the body left out a gate 5.51 V above its source still fails} -body {
    format %.3f [lindex [bss::soa::least $nfet [dict create d {1} g {5.51} s {0} b {0.6}] 1 0 "" "" VBS] 0]
} -result -0.010

test soa-skip-pfet-body {a pfet body 0.7 V below its source is left out, and the gate-to-drain limit sets the margin} -body {
    set found [bss::soa::least $pfet [dict create d {0 0} g {11.2 10} s {10.1 10.1} b {9.4 9.4}] 2 0 "" "" VBS]
    list [format %.3f [lindex $found 0]] [lindex $found 1] [lindex $found 2]
} -result {-0.200 VGD 0}

test soa-skip-resistor {a resistor keeps its voltage limit when the body junctions are left out} -body {
    set found [bss::soa::least $resistor [dict create r0 {5.01 1} r1 {0 0} sub {}] 2 0 {1e-6 1e-6} 0.35 VBS]
    list [format %.3f [lindex $found 0]] [lindex $found 1]
} -result {-0.010 V}

test soa-skip-all {a device with every pair left out has nothing to judge} -body {
    bss::soa::least $capacitor [dict create c0 {9} c1 {0}] 1 0 "" "" V
} -result {}

test soa-skip-unknown {a pair that the table does not know fails} -body {
    bss::soa::least $nfet [dict create d {1} g {1} s {0} b {0}] 1 0 "" "" VBX
} -returnCodes error -result {no pair 'VBX' to leave out; the pairs are VGS, VGD, VDS, VBS, V, I}

# length

test soa-length-short {an sg13g2 nfet of 0.59 um fails, because its gate limit holds from 0.6 um} -body {
    set entry [dict get [bss::soa::load sg13g2] sg13_hv_nmos]
    bss::soa::check_length $entry {w 20u l 0.59u} xdut.xm1
} -returnCodes error -result {xdut.xm1 is 0.59 um long, and its limits hold only from 0.6 um}

test soa-length-enough {an sg13g2 nfet of 0.6 um passes} -body {
    set entry [dict get [bss::soa::load sg13g2] sg13_hv_nmos]
    bss::soa::check_length $entry {w 20u l 0.6u} xdut.xm1
} -result {}

cleanupTests
