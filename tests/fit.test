source [file join [file dirname [info script]] common.tcl]

proc kit_with {name args} {
    set kit [bss::kit::load $name]
    foreach {key value} $args {
        dict set kit $key $value
    }
    return $kit
}

# fits of two corners and two temperatures with one figure each
proc two_corner_fits {values} {
    set fits [dict create kit test corners {ss ff} temp_c {-40 125} driver_vsg_v {1 2}]
    foreach {corner temp value} $values {
        dict set fits driver_ua_per_um,$corner,$temp [list $value $value]
    }
    return $fits
}

# grids

test fit-grid-end {a step of 0.15 V lands on its end} -body {
    bss::fit::grid ron_vgs_v 1.5 3.6 0.15
} -result {1.5 1.65 1.8 1.95 2.1 2.25 2.4 2.55 2.7 2.85 3 3.15 3.3 3.45 3.6}

test fit-grid-short {an end just short of a step leaves that step out} -body {
    bss::fit::grid ron_vgs_v 0 0.999 0.25
} -result {0 0.25 0.5 0.75}

test fit-grid-single {a sweep from a value to itself holds one value} -body {
    bss::fit::grid ron_source_v 0 0 0.5
} -result 0

test fit-grid-reversed {a sweep whose end lies below its start is empty} -body {
    bss::fit::grid ron_vgs_v 2.0 1.99 0.25
} -returnCodes error -result {sweep ron_vgs_v is empty (from 2.0 to 1.99 in steps of 0.25)}

test fit-grid-zero-step {a step of zero fails} -body {
    bss::fit::grid ron_vgs_v 0 1 0
} -returnCodes error -match glob -result {sweep ron_vgs_v is empty*}

test fit-grid-garbled {a step that is not a number fails} -body {
    bss::fit::grid ron_vgs_v 0 1 O.5
} -returnCodes error -result {sweep ron_vgs_v: 'O.5' is not a number}

# sweeps of the kit tables

test fit-sweeps-sky130 {the sky130 on-resistance sweep runs from half the least VC to the greatest} -body {
    set sweeps [bss::fit::sweeps [bss::kit::load sky130]]
    list [lindex [dict get $sweeps ron_vgs_v] 0] [lindex [dict get $sweeps ron_vgs_v] end] \
        [llength [dict get $sweeps ron_vgs_v]] [dict get $sweeps charge_source_v]
} -result {2.25 5.5 14 {0 1.8 4.5}}

test fit-sweeps-sg13g2 {the sg13g2 charge sweep ends at the highest BOOT} -body {
    set sweeps [bss::fit::sweeps [bss::kit::load sg13g2]]
    list [lindex [dict get $sweeps charge_gate_v] end] [lindex [dict get $sweeps ron_source_v] end]
} -result {6.9 3.3}

test fit-sweeps-empty-currents {an empty diode current list fails} -body {
    bss::fit::sweeps [kit_with sky130 diode_current_a {}]
} -returnCodes error -result {sweep diode_current_a is empty}

test fit-sweeps-empty-widths {an empty resistor width list fails} -body {
    bss::fit::sweeps [kit_with sg13g2 resistor_width_um {}]
} -returnCodes error -result {sweep resistor_width_um is empty}

test fit-sweeps-reversed-driver {a driver sweep from 5.5 V down to 1 V fails} -body {
    bss::fit::sweeps [kit_with sky130 driver_vsg_v {5.5 1.0}]
} -returnCodes error -match glob -result {sweep driver_vsg_v is empty*}

test fit-sweeps-missing-key {a kit table without a diode width fails} -body {
    set kit [bss::kit::load sky130]
    dict unset kit diode_w_um
    bss::fit::sweeps $kit
} -returnCodes error -result {kit table of sky130 has no 'diode_w_um'}

test fit-sweeps-one-vc {a VC range of one value fails} -body {
    bss::fit::sweeps [kit_with sky130 vc_v 4.5]
} -returnCodes error -match glob -result {*vc_v and rail_v each take a least and a greatest value}

test fit-sweeps-body {a diode body other than source or substrate fails} -body {
    bss::fit::sweeps [kit_with sky130 diode_body well]
} -returnCodes error -match glob -result {*diode_body is source or substrate, not 'well'}

# models

test fit-models-sky130-slow {the slow sky130 corner takes the high resistor files} -body {
    set lines [bss::fit::models [bss::kit::load sky130] ss]
    list [llength [lsearch -all $lines *parameters_fet_ss.spice]] \
        [llength [lsearch -all $lines *parameters_res_high.spice]] \
        [llength [lsearch -all $lines *res_high__cap_high.spice]] \
        [llength [lsearch -all $lines *_nom.spice]] [llength [lsearch -all $lines *typical*]]
} -result {1 1 1 0 0}

test fit-models-sky130-typical {the typical sky130 corner keeps the nominal files} -body {
    set lines [bss::fit::models [bss::kit::load sky130] tt]
    list [llength [lsearch -all $lines *parameters_res_nom.spice]] [llength [lsearch -all $lines *res_typical__cap_typical.spice]]
} -result {1 1}

test fit-models-sg13g2-fast {the fast sg13g2 corner takes the best-case resistor section} -body {
    lmap line [bss::fit::models [bss::kit::load sg13g2] ff] {lrange $line 2 end}
} -result {mos_ff res_bcs}

test fit-models-unknown-section {a corner that the combined library lacks fails} -body {
    bss::fit::combined_section [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] nokit typ
} -returnCodes error -match glob -result {model library * has no section nokit}

test fit-models-unknown-resistor-corner {a resistor corner that the kit lacks fails} -body {
    bss::fit::combined_section [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt wcs
} -returnCodes error -result {resistor corner 'wcs' is not one of typ, high and low}

# reading what ngspice wrote

test fit-rows-good {a header and two rows read} -setup {
    set path [makeFile " v-sweep ron\n 1.0e+00 2.0e+03\n 2.0e+00 1.5e+03\n" rows.dat]
} -body {
    bss::fit::read_rows $path 2
} -cleanup {
    removeFile rows.dat
} -result {{1.0e+00 2.0e+03} {2.0e+00 1.5e+03}}

test fit-rows-nan {a nan in a row fails} -setup {
    set path [makeFile " v-sweep ron\n 1.0e+00 nan\n" rows.dat]
} -body {
    bss::fit::read_rows $path 2
} -cleanup {
    removeFile rows.dat
} -returnCodes error -match glob -result {*rows.dat:2: 'nan' is not a number}

test fit-rows-short {a row with one number too few fails} -setup {
    set path [makeFile " v-sweep ron other\n 1.0e+00 2.0e+03\n" rows.dat]
} -body {
    bss::fit::read_rows $path 3
} -cleanup {
    removeFile rows.dat
} -returnCodes error -match glob -result {*rows.dat:2: expected 3 numbers, found '1.0e+00 2.0e+03'}

test fit-rows-header-only {a file with a header and no rows fails} -setup {
    set path [makeFile " v-sweep ron\n" rows.dat]
} -body {
    bss::fit::read_rows $path 2
} -cleanup {
    removeFile rows.dat
} -returnCodes error -match glob -result {*rows.dat holds no rows}

test fit-rows-missing {a file that ngspice did not write fails} -body {
    bss::fit::read_rows [file join [temporaryDirectory] absent.dat] 2
} -returnCodes error -match glob -result {ngspice wrote no absent.dat in *}

test fit-scale-count {a sweep with a row too few fails} -body {
    bss::fit::check_scale {{1 5} {2 6}} {1 2 3}
} -returnCodes error -result {2 rows where the sweep has 3}

test fit-scale-value {a sweep value off the grid fails} -body {
    bss::fit::check_scale {{1 5} {2.01 6}} {1 2}
} -returnCodes error -result {sweep value 2.01 where 2 was expected}

# tables from rows

test fit-ron-table {the nested sweep is cut into one row for each source voltage} -body {
    bss::fit::ron_table {{2 400} {3 300} {2 500} {3 350}} {2 3} {0 1}
} -result {{400 300} {500 350}}

test fit-ron-negative {a negative on-resistance fails} -body {
    bss::fit::ron_table {{2 400} {3 -300}} {2 3} 0
} -returnCodes error -result {on-resistance -300 is not positive}

test fit-charge-table {charge is read at each gate voltage and given per um in pC} -body {
    # 20 um, 2 fF per um at every voltage, two sources
    set rows {}
    foreach step {0 1 2 3 4} {
        set gate [expr {$step * 1.0}]
        lappend rows [list [expr {$step * 1e-7}] $gate [expr {40e-15 * $gate}] [expr {20e-15 * $gate}]]
    }
    bss::fit::charge_table $rows {0 1.5 4} {0 4.5} 20
} -result {{0 0.003 0.008} {0 0.0015 0.004}}

test fit-charge-beyond {a gate voltage past the ramp's end fails} -body {
    bss::fit::charge_table {{0 0 0} {1e-7 1 1e-15}} {0 1.01} 0 20
} -returnCodes error -match glob -result {no charge at a gate of 1.01 V*}

test fit-driver-row {driver current is given per um in uA} -body {
    bss::fit::driver_row {{1 2e-4} {2 6e-4}} {1 2} 20
} -result {10 30}

test fit-diode-row {the diode voltage at a current is found in the log of the current} -body {
    # 60 mV per decade from 1 uA at 0.5 V
    set rows {}
    foreach millivolts {380 440 500 560 620 680} {
        set volts [expr {$millivolts / 1000.0}]
        lappend rows [list $volts [expr {1e-6 * 10 ** (($volts - 0.5) / 0.06)}]]
    }
    bss::fit::diode_row $rows {1e-6 1e-5 3.162e-5}
} -result {0.5 0.56 0.59}

test fit-diode-beyond {a current just past the sweep's greatest fails} -body {
    bss::fit::diode_row {{0.5 1e-6} {0.6 1e-5}} {1.0001e-5}
} -returnCodes error -result {the diode sweep never carries 1.0001e-5 A}

test fit-diode-at-end {a current at the sweep's greatest reads} -body {
    bss::fit::diode_row {{0.5 1e-6} {0.6 1e-5}} {1e-5}
} -result 0.6

test fit-leakage-floor {an off current just under 1 fA per um is written as 0 and one just over is kept} -body {
    bss::fit::leakage_row {{0 0.99e-14} {1 1.99e-14} {2 2.01e-14}} {0 1 2} 20
} -result {0 0 1.005e-06}

test fit-resistor-rows {sheet and head come back from two lengths} -body {
    # 2000 ohm per square and 50 ohm per end at widths 1 and 2
    set row [list 0.1]
    foreach width {1 2} {
        foreach length {10 50} {
            lappend row [expr {2000.0 * $length / $width + 100.0}]
        }
    }
    bss::fit::resistor_rows [list $row] {1 2} {10 50}
} -result {{2000 2000} {50 50}}

test fit-resistor-falling {a long resistor no larger than the short one fails} -body {
    bss::fit::resistor_rows {{0.1 20100 20100}} 1 {10 50}
} -returnCodes error -result {resistances 20100 and 20100 of width 1 do not rise with length}

test fit-resistor-count {a resistor row of the wrong length fails} -body {
    bss::fit::resistor_rows {{0.1 20100}} 1 {10 50}
} -returnCodes error -result {the resistor row holds 2 values, not 3}

# interpolation

test fit-interpolate-inside {a value between two points is interpolated} -body {
    bss::fit::interpolate {1 2 3} {10 20 40} 2.5
} -result 30.0

test fit-interpolate-falling {a falling table interpolates} -body {
    bss::fit::interpolate {3 2 1} {40 20 10} 1.5
} -result 15.0

test fit-interpolate-beyond {a value just past the table's end fails} -body {
    bss::fit::interpolate {1 2 3} {10 20 40} 3.001
} -returnCodes error -result {3.001 lies outside the table, from 1 to 3}

test fit-interpolate-single {a table of one value answers only at that value} -body {
    list [bss::fit::interpolate 0 7 0] [catch {bss::fit::interpolate 0 7 0.1}]
} -result {7 1}

# picking the worst

test fit-extreme-max-first {the greatest is found when it comes first} -body {
    bss::fit::extreme [two_corner_fits {ss -40 9 ss 125 5 ff -40 3 ff 125 4}] max bss::fit::driver_ua_per_um 1
} -result {9.0 ss -40}

test fit-extreme-max-last {the greatest is found when it comes last} -body {
    bss::fit::extreme [two_corner_fits {ss -40 3 ss 125 5 ff -40 4 ff 125 9}] max bss::fit::driver_ua_per_um 1
} -result {9.0 ff 125}

test fit-extreme-min-first {the least is found when it comes first} -body {
    bss::fit::extreme [two_corner_fits {ss -40 1 ss 125 5 ff -40 3 ff 125 4}] min bss::fit::driver_ua_per_um 1
} -result {1.0 ss -40}

test fit-extreme-min-last {the least is found when it comes last} -body {
    bss::fit::extreme [two_corner_fits {ss -40 3 ss 125 5 ff -40 4 ff 125 1}] min bss::fit::driver_ua_per_um 1
} -result {1.0 ff 125}

test fit-extreme-sense {a sense other than max or min fails} -body {
    bss::fit::extreme [two_corner_fits {ss -40 3 ss 125 5 ff -40 4 ff 125 1}] worst bss::fit::driver_ua_per_um 1
} -returnCodes error -result {sense is max or min, not 'worst'}

test fit-extreme-missing-table {a corner without its table fails} -body {
    bss::fit::extreme [two_corner_fits {ss -40 3 ss 125 5 ff -40 4}] max bss::fit::driver_ua_per_um 1
} -returnCodes error -result {the fits hold no driver_ua_per_um at corner ff and 125 C}

# the committed fits

test fit-load-sky130 {the committed sky130 fits read and name their kit} -body {
    dict get [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130] kit
} -result sky130

test fit-load-first-line {each committed fits file names the command that wrote it} -body {
    set lines {}
    foreach kit {sky130 sg13g2} {
        set file [open [file join $::bss::root fits $kit.tcl]]
        lappend lines [gets $file]
        close $file
    }
    set lines
} -result {{# written by bieswitchsizer fit --kit sky130} {# written by bieswitchsizer fit --kit sg13g2}}

test fit-load-wrong-kit {fits of one kit asked for as another fail} -body {
    bss::fit::load [file join $::bss::root fits sg13g2.tcl] sky130
} -returnCodes error -match glob -result {fits file * holds kit 'sg13g2', not 'sky130'}

test fit-load-garbled {a fits file with a command in it fails} -setup {
    set path [makeFile "set fit(kit) sky130\nexec true\n" garbled_fits.tcl]
} -body {
    bss::fit::load $path
} -cleanup {
    removeFile garbled_fits.tcl
} -returnCodes error -match glob -result {fits file * is garbled: *}

test fit-load-missing {a missing fits file fails} -body {
    bss::fit::load [file join [temporaryDirectory] nokit.tcl]
} -returnCodes error -match glob -result {fits file * is missing}

test fit-ron-lookup {the sky130 table gives Ron*W at a grid point as written} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl]]
    set row [lindex [bss::fit::table $fits ron_ohm_um ss 125] end]
    expr {[bss::fit::ron_ohm_um $fits ss 125 4.5 4.5] == [lindex $row 9]}
} -result 1

test fit-diode-lookup {a diode current between two fitted currents lies between their voltages} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl]]
    set low [bss::fit::diode_v $fits tt 27 1e-5]
    set high [bss::fit::diode_v $fits tt 27 2e-5]
    set middle [bss::fit::diode_v $fits tt 27 1.4e-5]
    expr {$low < $middle && $middle < $high}
} -result 1

# diodes of another geometry and the clamp

proc sky130_fits {} {
    return [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
}

proc clamp_sizes {args} {
    set sizes [dict create n_clamp 3 w_clamp_um 1 l_clamp_um 2 w_follower_um 80 l_follower_um 0.5]
    foreach {key value} $args {
        dict set sizes $key $value
    }
    return $sizes
}

test fit-scaled-diode-fitted {the fitted geometry gives the fitted diode's voltage} -body {
    set fits [sky130_fits]
    expr {[bss::fit::scaled_diode_v $fits tt 27 1.4e-5 5 1] == [bss::fit::diode_v $fits tt 27 1.4e-5]}
} -result 1

test fit-scaled-diode-double-width {twice the width at twice the current gives the same voltage} -body {
    set fits [sky130_fits]
    expr {abs([bss::fit::scaled_diode_v $fits tt 27 2.8e-5 10 1] - [bss::fit::diode_v $fits tt 27 1.4e-5]) < 1e-12}
} -result 1

test fit-scaled-diode-longer {twice the length at the same current reads above the fitted diode} -body {
    set fits [sky130_fits]
    expr {[bss::fit::scaled_diode_v $fits tt 27 1.4e-5 5 2] > [bss::fit::diode_v $fits tt 27 1.4e-5]}
} -result 1

test fit-scaled-diode-top {a current that scales to the greatest fitted current reads} -body {
    set fits [sky130_fits]
    expr {abs([bss::fit::scaled_diode_v $fits tt 27 1e-5 1 2] - [bss::fit::diode_v $fits tt 27 1e-4]) < 1e-12}
} -result 1

test fit-scaled-diode-past-top {a current that scales just past the greatest fitted current fails} -body {
    bss::fit::scaled_diode_v [sky130_fits] tt 27 1.0001e-5 1 2
} -returnCodes error -result {a diode of W 1, L 2 at 1.0001e-5 A carries 0.00010001 A in the fitted diode, outside the fitted currents from 1e-8 to 1e-4 A}

test fit-scaled-diode-bottom {a current that scales to the least fitted current reads} -body {
    set fits [sky130_fits]
    expr {abs([bss::fit::scaled_diode_v $fits tt 27 3.2e-7 80 0.5] - [bss::fit::diode_v $fits tt 27 1e-8]) < 1e-12}
} -result 1

test fit-scaled-diode-past-bottom {a current that scales just below the least fitted current fails} -body {
    bss::fit::scaled_diode_v [sky130_fits] tt 27 3.19e-7 80 0.5
} -returnCodes error -result {a diode of W 80, L 0.5 at 3.19e-7 A carries 9.9687e-09 A in the fitted diode, outside the fitted currents from 1e-8 to 1e-4 A}

test fit-scaled-diode-zero-width {a width of zero fails} -body {
    bss::fit::scaled_diode_v [sky130_fits] tt 27 1e-5 0 1
} -returnCodes error -result {a diode width must be a positive number, not '0'}

test fit-scaled-diode-negative-length {a negative length fails} -body {
    bss::fit::scaled_diode_v [sky130_fits] tt 27 1e-5 5 -1
} -returnCodes error -result {a diode length must be a positive number, not '-1'}

test fit-scaled-diode-garbled-width {a width with a unit on it fails} -body {
    bss::fit::scaled_diode_v [sky130_fits] tt 27 1e-5 5u 1
} -returnCodes error -result {a diode width must be a positive number, not '5u'}

test fit-scaled-diode-no-geometry {fits without the fitted diode's length fail} -body {
    set fits [sky130_fits]
    dict unset fits diode_l_um
    bss::fit::scaled_diode_v $fits tt 27 1e-5 5 1
} -returnCodes error -result {the fits hold no diode_l_um}

test fit-clamp-sum {the clamp is n_clamp reference diodes at the reference current and the follower at its own} -body {
    set fits [sky130_fits]
    set hand [expr {3 * [bss::fit::diode_v $fits tt 27 1e-5] + [bss::fit::diode_v $fits tt 27 [expr {1e-5 / 32}]]}]
    expr {abs([bss::fit::clamp_v $fits [clamp_sizes] tt 27 1e-6 1e-5] - $hand) < 1e-12}
} -result 1

test fit-clamp-count {one more reference diode adds one reference drop} -body {
    set fits [sky130_fits]
    set four [bss::fit::clamp_v $fits [clamp_sizes n_clamp 4] tt 27 1e-6 1e-5]
    set three [bss::fit::clamp_v $fits [clamp_sizes] tt 27 1e-6 1e-5]
    expr {abs($four - $three - [bss::fit::diode_v $fits tt 27 1e-5]) < 1e-12}
} -result 1

test fit-clamp-one-diode {a reference of one diode reads} -body {
    set fits [sky130_fits]
    expr {[bss::fit::clamp_v $fits [clamp_sizes n_clamp 1] tt 27 1e-6 1e-5] > 0}
} -result 1

test fit-clamp-no-diode {a reference of no diodes fails} -body {
    bss::fit::clamp_v [sky130_fits] [clamp_sizes n_clamp 0] tt 27 1e-6 1e-5
} -returnCodes error -result {n_clamp must be a whole number of at least 1, not '0'}

test fit-clamp-garbled-count {a count that is not whole fails} -body {
    bss::fit::clamp_v [sky130_fits] [clamp_sizes n_clamp 2.5] tt 27 1e-6 1e-5
} -returnCodes error -result {n_clamp must be a whole number of at least 1, not '2.5'}

test fit-clamp-follower-below {a follower current that scales below the fit fails} -body {
    bss::fit::clamp_v [sky130_fits] [clamp_sizes] tt 27 1e-6 3.19e-7
} -returnCodes error -match glob -result {a diode of W 80, L 0.5 at 3.19e-7 A carries * outside the fitted currents*}

test fit-clamp-missing-size {sizes without the follower's width fail} -body {
    set sizes [clamp_sizes]
    dict unset sizes w_follower_um
    bss::fit::clamp_v [sky130_fits] $sizes tt 27 1e-6 1e-5
} -returnCodes error -result {the sizes hold no w_follower_um}

test fit-clamp-substrate-body {fits whose diode has its body at the substrate fail} -body {
    set fits [bss::fit::load [file join $::bss::root fits sg13g2.tcl] sg13g2]
    bss::fit::clamp_v $fits [clamp_sizes] tt 27 1e-6 1e-5
} -returnCodes error -result {the clamp voltage needs a diode fitted with its body on its source, not on its substrate}

test fit-resistor-lookup {a resistor from the fit is sheet times squares plus two heads} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl]]
    set sheet [lindex [bss::fit::table $fits sheet_ohm tt 27] 2]
    set head [lindex [bss::fit::table $fits head_ohm tt 27] 2]
    expr {abs([bss::fit::resistor_ohm $fits tt 27 1.41 100] - ($sheet * 100 / 1.41 + 2 * $head)) < 1e-6}
} -result 1

test fit-resistor-unknown-width {a width that the fit lacks fails} -body {
    set fits [bss::fit::load [file join $::bss::root fits sky130.tcl]]
    bss::fit::resistor_ohm $fits tt 27 1.0 100
} -returnCodes error -result {the resistor fit holds no width 1.0}

# log errors

test fit-log-clean {a clean log has no errors} -body {
    bss::fit::log_errors "Circuit: fit\nNo. of Data Rows : 140\nNote: Simulation executed from .control section"
} -result {}

test fit-log-error {an error line in a log is found} -body {
    bss::fit::log_errors "Circuit: fit\nError: unknown subckt: xron\n"
} -result {{Error: unknown subckt: xron}}

test fit-log-timestep {a time step too small is found} -body {
    llength [bss::fit::log_errors "doAnalyses: TRAN:  Timestep too small; time = 1e-07"]
} -result 1

cleanupTests
