namespace eval bss::fit {
    variable digits 4

    # drain-to-source voltage of the on-resistance sweep
    variable ron_vds_v 0.05

    # gate ramp of the charge sweep and its time step
    variable charge_ramp_s 1e-6
    variable charge_step_s 1e-9

    # step of the diode sweep, and the bias of the resistor sweep
    variable diode_step_v 0.005
    variable resistor_bias_v 0.1

    # off current below 1 fA per um is written as 0
    variable leakage_floor_na 1e-6
}

# Four digits, so that runs on different machines agree. A value smaller
# than FLOOR in magnitude is solver noise and is written as 0.
proc bss::fit::round {value {floor 0}} {
    variable digits
    if {abs($value) < $floor} {
        return 0
    }
    set text [format %.${digits}g $value]
    if {$text == 0} {
        return 0
    }
    return $text
}

# inclusive, with a tolerance so that a step of 0.15 still lands on its end
proc bss::fit::grid {name start stop step} {
    foreach value [list $start $stop $step] {
        if {![string is double -strict $value]} {
            error "sweep $name: '$value' is not a number"
        }
    }
    if {$step <= 0 || $stop < $start} {
        error "sweep $name is empty (from $start to $stop in steps of $step)"
    }
    set count [expr {int(floor(($stop - $start) / $step + 1e-6)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [round [expr {$start + $index * $step}]]
    }
    return $values
}

proc bss::fit::list_of_numbers {name values} {
    if {[llength $values] == 0} {
        error "sweep $name is empty"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sweep $name: '$value' is not a number"
        }
    }
    return $values
}

proc bss::fit::require {kit keys} {
    foreach key $keys {
        if {![dict exists $kit $key]} {
            error "kit table of [dict get $kit name] has no '$key'"
        }
    }
}

proc bss::fit::sweeps {kit} {
    require $kit {
        vc_v rail_v boot_max_v temp_c vsg_row_v vsg_soa_v fit_width_um
        ron_vgs_step_v ron_source_step_v charge_step_v driver_vsg_v
        driver_vsg_step_v diode_w_um diode_l_um diode_body diode_source_v
        diode_current_a leakage_step_v resistor_width_um resistor_length_um
        l_min_nfet_um l_min_pfet_um length_suffix fingers_word pfet resistor
        corners
    }
    set vc [list_of_numbers vc_v [dict get $kit vc_v]]
    set rail [list_of_numbers rail_v [dict get $kit rail_v]]
    if {[llength $vc] != 2 || [llength $rail] != 2} {
        error "kit table of [dict get $kit name]: vc_v and rail_v each take a least and a greatest value"
    }
    lassign $vc vc_min vc_max
    lassign $rail rail_min rail_max
    lassign [dict get $kit driver_vsg_v] driver_low driver_high

    set sweeps [dict create]
    dict set sweeps ron_vgs_v [grid ron_vgs_v [expr {0.5 * $vc_min}] $vc_max [dict get $kit ron_vgs_step_v]]
    dict set sweeps ron_source_v [grid ron_source_v 0 $rail_max [dict get $kit ron_source_step_v]]
    dict set sweeps charge_gate_v [grid charge_gate_v 0 [dict get $kit boot_max_v] [dict get $kit charge_step_v]]
    dict set sweeps charge_source_v [list 0 $rail_min $rail_max]
    dict set sweeps driver_vsg_v [grid driver_vsg_v $driver_low $driver_high [dict get $kit driver_vsg_step_v]]
    dict set sweeps diode_current_a [list_of_numbers diode_current_a [dict get $kit diode_current_a]]
    dict set sweeps diode_source_v [list_of_numbers diode_source_v [dict get $kit diode_source_v]]
    dict set sweeps leakage_drain_v [grid leakage_drain_v 0 $rail_max [dict get $kit leakage_step_v]]
    dict set sweeps resistor_width_um [list_of_numbers resistor_width_um [dict get $kit resistor_width_um]]
    dict set sweeps resistor_length_um [list_of_numbers resistor_length_um [dict get $kit resistor_length_um]]
    dict set sweeps temp_c [list_of_numbers temp_c [dict get $kit temp_c]]
    if {[llength [dict get $kit corners]] == 0} {
        error "kit table of [dict get $kit name] names no corners"
    }
    if {[llength [dict get $sweeps resistor_length_um]] != 2} {
        error "kit table of [dict get $kit name]: resistor_length_um takes two lengths"
    }
    if {[dict get $kit diode_body] ni {source substrate}} {
        error "kit table of [dict get $kit name]: diode_body is source or substrate, not '[dict get $kit diode_body]'"
    }
    return $sweeps
}

proc bss::fit::expand {text} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text]
}

# The lines that load a corner's models, in the way signoff loads them, so
# that the fits and the sign-off runs see the same devices.
proc bss::fit::models {kit corner} {
    require $kit [list model_style res,$corner]
    set res [dict get $kit res,$corner]
    switch -- [dict get $kit model_style] {
        combined {
            return [combined_section [expand [dict get $kit model_file]] $corner $res]
        }
        sections {
            set folder [expand [dict get $kit model_folder]]
            set lines {}
            foreach entry [dict get $kit model_sections] {
                lassign $entry file section
                set section [string map [list @process $corner @res $res] $section]
                lappend lines ".lib $folder/$file $section"
            }
            return $lines
        }
        default {
            error "kit table of [dict get $kit name]: model_style '[dict get $kit model_style]' is not combined or sections"
        }
    }
}

# SKY130's combined library pairs its resistor and capacitor corners with the
# typical transistors only, so a process section is written out with the
# corner's passive files swapped in.
proc bss::fit::combined_section {path section res} {
    if {![file readable $path]} {
        error "model library $path is missing"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -regexp $lines "^\\.lib $section\\s*\$"]
    set stop [lsearch -regexp -start [expr {max($start, 0)}] $lines "^\\.endl"]
    if {$start < 0 || $stop < 0} {
        error "model library $path has no section $section"
    }
    set body [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]
    set passives {typ {nom typical} high {high high} low {low low}}
    if {![dict exists $passives $res]} {
        error "resistor corner '$res' is not one of typ, high and low"
    }
    set passive [dict get $passives $res]
    lassign $passive parameter file
    set folder [file dirname $path]
    set lines {}
    foreach line $body {
        set line [string trim $line]
        if {[string match .include* $line]} {
            set name [string trim [lindex $line 1] {"'}]
            set name [string map [list res_nom res_$parameter cap_nom cap_$parameter \
                res_typical__cap_typical res_${file}__cap_$file] $name]
            lappend lines ".include $folder/$name"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc bss::fit::spiceinit {kit} {
    require $kit spiceinit
    set lines [list "set num_threads=1"]
    foreach line [dict get $kit spiceinit] {
        lappend lines [expand $line]
    }
    return "[join $lines \n]\n"
}

proc bss::fit::device {kit type terminals w l} {
    set suffix [dict get $kit length_suffix]
    return "[join $terminals] [dict get $kit $type] w=$w$suffix l=$l$suffix [dict get $kit fingers_word]=1"
}

proc bss::fit::deck {kit corner sweeps} {
    variable ron_vds_v
    variable charge_ramp_s
    variable charge_step_s
    variable diode_step_v
    variable resistor_bias_v

    set width [dict get $kit fit_width_um]
    set nfet_l [dict get $kit l_min_nfet_um]
    set pfet_l [dict get $kit l_min_pfet_um]
    set vgs [dict get $sweeps ron_vgs_v]
    set source [dict get $sweeps ron_source_v]
    set step_vgs [dict get $kit ron_vgs_step_v]
    set step_source [dict get $kit ron_source_step_v]

    set lines [list "* fit of [dict get $kit name] at corner $corner" {*}[models $kit $corner] ""]

    lappend lines "* switch on-resistance"
    lappend lines "vron_source ron_s 0 0" "vron_gate ron_g ron_s 0" "vron_drain ron_d ron_s $ron_vds_v"
    lappend lines "xron [device $kit nfet {ron_d ron_g ron_s 0} $width $nfet_l]" ""

    lappend lines "* gate charge, source and drain held"
    set boot [dict get $kit boot_max_v]
    set index 0
    foreach value [dict get $sweeps charge_source_v] {
        lappend lines "vcharge_gate_$index charge_g_$index 0 pwl(0 0 $charge_ramp_s $boot)"
        lappend lines "vcharge_source_$index charge_s_$index 0 $value"
        lappend lines "xcharge_$index [device $kit nfet [list charge_s_$index charge_g_$index charge_s_$index 0] $width $nfet_l]"
        incr index
    }
    lappend lines ""

    lappend lines "* driver pfet, drain at VSS"
    lappend lines "vdriver_source driver_s 0 [lindex [dict get $kit vc_v] 0]" "vdriver_gate driver_s driver_g 0"
    lappend lines "xdriver [device $kit pfet {0 driver_g driver_s driver_s} $width $pfet_l]" ""

    lappend lines "* diode-connected clamp device"
    set body [expr {[dict get $kit diode_body] eq "source" ? "diode_s" : "0"}]
    lappend lines "vdiode_source diode_s 0 0" "vdiode_gate diode_g diode_s 0"
    lappend lines "xdiode [device $kit nfet [list diode_g diode_g diode_s $body] [dict get $kit diode_w_um] [dict get $kit diode_l_um]]" ""

    lappend lines "* off leakage, gate at source"
    lappend lines "vleakage_drain leakage_d 0 0"
    lappend lines "xleakage [device $kit nfet {leakage_d 0 0 0} $width $nfet_l]" ""

    lappend lines "* resistors, body at VSS"
    set index 0
    set suffix [dict get $kit length_suffix]
    foreach w [dict get $sweeps resistor_width_um] {
        foreach l [dict get $sweeps resistor_length_um] {
            lappend lines "vresistor_$index resistor_$index 0 $resistor_bias_v"
            lappend lines "xresistor_$index resistor_$index 0 0 [dict get $kit resistor] w=$w$suffix l=$l$suffix"
            incr index
        }
    }
    set resistors $index
    lappend lines ""

    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    foreach temp [dict get $sweeps temp_c] {
        lappend lines "" "* $temp C" "option temp=$temp"
        lappend lines "dc vron_gate [lindex $vgs 0] [lindex $vgs end] $step_vgs vron_source [lindex $source 0] [lindex $source end] $step_source"
        lappend lines "let ron = $ron_vds_v / (-i(vron_drain)) * $width"
        lappend lines "wrdata ${corner}_ron_$temp.dat ron"

        lappend lines "tran $charge_step_s $charge_ramp_s 0 $charge_step_s"
        set vectors {}
        for {set index 0} {$index < [llength [dict get $sweeps charge_source_v]]} {incr index} {
            lappend lines "let charge_$index = integ(-i(vcharge_gate_$index))"
            lappend vectors charge_$index
        }
        lappend lines "wrdata ${corner}_charge_$temp.dat v(charge_g_0) [join $vectors]"

        set vsg [dict get $sweeps driver_vsg_v]
        lappend lines "dc vdriver_gate [lindex $vsg 0] [lindex $vsg end] [dict get $kit driver_vsg_step_v]"
        lappend lines "let driver = -i(vdriver_source)"
        lappend lines "wrdata ${corner}_driver_$temp.dat driver"

        set index 0
        foreach value [dict get $sweeps diode_source_v] {
            lappend lines "alter vdiode_source dc=$value"
            lappend lines "dc vdiode_gate 0 [dict get $kit vsg_soa_v] $diode_step_v"
            lappend lines "let diode = -i(vdiode_gate)"
            lappend lines "wrdata ${corner}_diode_${temp}_$index.dat diode"
            incr index
        }

        set drain [dict get $sweeps leakage_drain_v]
        lappend lines "dc vleakage_drain [lindex $drain 0] [lindex $drain end] [dict get $kit leakage_step_v]"
        lappend lines "let leakage = -i(vleakage_drain)"
        lappend lines "wrdata ${corner}_leakage_$temp.dat leakage"

        lappend lines "op"
        set vectors {}
        for {set index 0} {$index < $resistors} {incr index} {
            lappend lines "let resistor_$index = $resistor_bias_v / (-i(vresistor_$index))"
            lappend vectors resistor_$index
        }
        lappend lines "wrdata ${corner}_resistor_$temp.dat [join $vectors]"
    }
    lappend lines "" ".endc" ".end"
    return "[join $lines \n]\n"
}

# rows of numbers after a header line, COLUMNS to a row
proc bss::fit::read_rows {path columns} {
    if {![file readable $path]} {
        error "ngspice wrote no [file tail $path] in [file dirname $path]"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set rows {}
    set lineno 0
    foreach line [split [string trim $text] \n] {
        incr lineno
        if {$lineno == 1} {
            continue
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path:$lineno: expected $columns numbers, found '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path:$lineno: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc bss::fit::check_scale {rows expected} {
    if {[llength $rows] != [llength $expected]} {
        error "[llength $rows] rows where the sweep has [llength $expected]"
    }
    foreach row $rows value $expected {
        if {abs([lindex $row 0] - $value) > 1e-6 * max(1.0, abs($value))} {
            error "sweep value [lindex $row 0] where $value was expected"
        }
    }
}

# linear interpolation in a rising or falling table
proc bss::fit::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count == 0 || $count != [llength $ys]} {
        error "interpolation table is empty or uneven"
    }
    if {$count == 1} {
        if {abs($x - [lindex $xs 0]) > 1e-9} {
            error "$x lies outside the table, which holds [lindex $xs 0] only"
        }
        return [lindex $ys 0]
    }
    set low [::tcl::mathfunc::min {*}$xs]
    set high [::tcl::mathfunc::max {*}$xs]
    if {$x < $low - 1e-9 || $x > $high + 1e-9} {
        error "$x lies outside the table, from $low to $high"
    }
    for {set index 1} {$index < $count} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        if {($x >= min($x0, $x1) - 1e-9 && $x <= max($x0, $x1) + 1e-9) && $x0 != $x1} {
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "$x lies in no interval of the table"
}

# The first crossing of TARGET by the rising column YS, interpolated in X.
proc bss::fit::crossing {xs ys target} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y0 [lindex $ys [expr {$index - 1}]]
        set y1 [lindex $ys $index]
        if {$y0 <= $target && $y1 >= $target && $y1 > $y0} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set x1 [lindex $xs $index]
            return [expr {$x0 + ($x1 - $x0) * ($target - $y0) / ($y1 - $y0)}]
        }
    }
    error "the sweep never reaches $target"
}

# on-resistance times width, one row for each source voltage
proc bss::fit::ron_table {rows vgs sources} {
    set expected {}
    foreach source $sources {
        lappend expected {*}$vgs
    }
    check_scale $rows $expected
    set table {}
    for {set row 0} {$row < [llength $sources]} {incr row} {
        set values {}
        for {set column 0} {$column < [llength $vgs]} {incr column} {
            set value [lindex $rows [expr {$row * [llength $vgs] + $column}] 1]
            if {$value <= 0} {
                error "on-resistance $value is not positive"
            }
            lappend values [round $value]
        }
        lappend table $values
    }
    return $table
}

# Gate charge per um at each gate voltage, one row for each source. Each row
# of the transient holds time, gate voltage and one charge for each source.
proc bss::fit::charge_table {rows points sources width} {
    set gate {}
    foreach row $rows {
        if {[llength $row] != 2 + [llength $sources]} {
            error "a charge row holds [llength $row] values, not [expr {2 + [llength $sources]}]"
        }
        lappend gate [lindex $row 1]
    }
    set table {}
    for {set index 0} {$index < [llength $sources]} {incr index} {
        set charge {}
        foreach row $rows {
            lappend charge [lindex $row [expr {2 + $index}]]
        }
        set values {}
        foreach point $points {
            if {[catch {interpolate $gate $charge $point} value]} {
                error "no charge at a gate of $point V: $value"
            }
            if {$point > 0 && $value <= 0} {
                error "gate charge $value at $point V is not positive"
            }
            lappend values [round [expr {$value * 1e12 / $width}]]
        }
        lappend table $values
    }
    return $table
}

# driver current per um against source-to-gate voltage
proc bss::fit::driver_row {rows vsg width} {
    check_scale $rows $vsg
    set values {}
    foreach row $rows {
        set value [lindex $row 1]
        if {$value <= 0} {
            error "driver current $value is not positive"
        }
        lappend values [round [expr {$value * 1e6 / $width}]]
    }
    return $values
}

# diode voltage at each current, found in the log of the swept current
proc bss::fit::diode_row {rows currents} {
    set voltages {}
    set logs {}
    foreach row $rows {
        lassign $row voltage current
        if {$current > 0} {
            lappend voltages $voltage
            lappend logs [expr {log($current)}]
        }
    }
    set values {}
    foreach current $currents {
        if {[catch {crossing $voltages $logs [expr {log($current)}]} voltage]} {
            error "the diode sweep never carries $current A"
        }
        lappend values [round $voltage]
    }
    return $values
}

# off current per um against drain voltage
proc bss::fit::leakage_row {rows drains width} {
    variable leakage_floor_na
    check_scale $rows $drains
    set values {}
    foreach row $rows {
        lappend values [round [expr {[lindex $row 1] * 1e9 / $width}] $leakage_floor_na]
    }
    return $values
}

# Sheet and head resistance from two lengths of each width. The row holds
# the bias, then the short and the long resistor of each width in turn. The
# head is the intercept per end, so it carries the model's length offset.
proc bss::fit::resistor_rows {rows widths lengths} {
    if {[llength $rows] != 1} {
        error "[llength $rows] resistor rows where one was expected"
    }
    set row [lindex $rows 0]
    if {[llength $row] != 1 + 2 * [llength $widths]} {
        error "the resistor row holds [llength $row] values, not [expr {1 + 2 * [llength $widths]}]"
    }
    lassign $lengths short long
    set sheets {}
    set heads {}
    set index 1
    foreach width $widths {
        set r_short [lindex $row $index]
        set r_long [lindex $row [expr {$index + 1}]]
        if {$r_short <= 0 || $r_long <= $r_short} {
            error "resistances $r_short and $r_long of width $width do not rise with length"
        }
        set sheet [expr {($r_long - $r_short) * $width / ($long - $short)}]
        lappend sheets [round $sheet]
        lappend heads [round [expr {($r_short - $sheet * $short / $width) / 2.0}]]
        incr index 2
    }
    return [list $sheets $heads]
}

# the tables of one corner from the files that its run wrote
proc bss::fit::results {kit corner sweeps folder} {
    set width [dict get $kit fit_width_um]
    set tables [dict create]
    foreach temp [dict get $sweeps temp_c] {
        set key $corner,$temp

        set path [file join $folder ${corner}_ron_$temp.dat]
        dict set tables ron_ohm_um,$key [within $path {
            ron_table [read_rows $path 2] [dict get $sweeps ron_vgs_v] [dict get $sweeps ron_source_v]
        }]

        set path [file join $folder ${corner}_charge_$temp.dat]
        dict set tables charge_pc_per_um,$key [within $path {
            charge_table [read_rows $path [expr {2 + [llength [dict get $sweeps charge_source_v]]}]] \
                [dict get $sweeps charge_gate_v] [dict get $sweeps charge_source_v] $width
        }]

        set path [file join $folder ${corner}_driver_$temp.dat]
        dict set tables driver_ua_per_um,$key [within $path {
            driver_row [read_rows $path 2] [dict get $sweeps driver_vsg_v] $width
        }]

        set table {}
        set index 0
        foreach source [dict get $sweeps diode_source_v] {
            set path [file join $folder ${corner}_diode_${temp}_$index.dat]
            lappend table [within $path {
                diode_row [read_rows $path 2] [dict get $sweeps diode_current_a]
            }]
            incr index
        }
        dict set tables diode_v,$key $table

        set path [file join $folder ${corner}_leakage_$temp.dat]
        dict set tables leakage_na_per_um,$key [within $path {
            leakage_row [read_rows $path 2] [dict get $sweeps leakage_drain_v] $width
        }]

        set path [file join $folder ${corner}_resistor_$temp.dat]
        set widths [dict get $sweeps resistor_width_um]
        lassign [within $path {
            resistor_rows [read_rows $path [expr {1 + 2 * [llength $widths]}]] $widths [dict get $sweeps resistor_length_um]
        }] sheets heads
        dict set tables sheet_ohm,$key $sheets
        dict set tables head_ohm,$key $heads
    }
    return $tables
}

# runs SCRIPT in the caller and puts the file's name before any error
proc bss::fit::within {path script} {
    if {[catch {uplevel 1 $script} result]} {
        if {[string first $path $result] >= 0} {
            error $result
        }
        error "$path: $result"
    }
    return $result
}

# The first lines that make a log worthless. A clean log gives an empty list.
proc bss::fit::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|cannot open|undefined parameter|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc bss::fit::text {kit sweeps tables command} {
    set lines [list "# written by $command" "# device tables of [dict get $kit name] at each corner and temperature, per um of width"]
    lappend lines "set fit(kit) [dict get $kit name]"
    lappend lines "set fit(corners) [list [dict get $kit corners]]"
    foreach name {
        fit_width_um diode_w_um diode_l_um diode_body l_min_nfet_um l_min_pfet_um
    } {
        lappend lines "set fit($name) [list [dict get $kit $name]]"
    }
    lappend lines "set fit(driver_vsd_v) [lindex [dict get $kit vc_v] 0]"
    variable ron_vds_v
    lappend lines "set fit(ron_vds_v) $ron_vds_v"
    foreach name [lsort [dict keys $sweeps]] {
        lappend lines "set fit($name) [list [dict get $sweeps $name]]"
    }
    lappend lines ""
    foreach key [lsort -dictionary [dict keys $tables]] {
        lappend lines "set fit($key) [list [dict get $tables $key]]"
    }
    return "[join $lines \n]\n"
}

proc bss::fit::run {kit count folder output command {progress {}}} {
    set sweeps [sweeps $kit]
    set name [dict get $kit name]

    # decks first, so a bad kit table stops before ngspice starts
    set jobs {}
    foreach corner [dict get $kit corners] {
        lappend jobs [dict create name $corner deck [deck $kit $corner $sweeps] spiceinit [spiceinit $kit]]
    }
    file delete -force $folder
    file mkdir $folder

    set runs [bss::pool::run $jobs $count $folder $progress]

    set tables [dict create]
    foreach corner [dict get $kit corners] {
        lassign [dict get $runs $corner] worker status
        set log [file join $worker $corner.log]
        set file [open $log]
        set text [read $file]
        close $file
        set errors [log_errors $text]
        if {$status != 0 || [llength $errors] > 0} {
            set first [expr {[llength $errors] ? [lindex $errors 0] : "exit status $status"}]
            error "ngspice run of $name at corner $corner failed: $first (see $log)"
        }
        if {[catch {results $kit $corner $sweeps $worker} found]} {
            error "ngspice run of $name at corner $corner could not be read: $found"
        }
        set tables [dict merge $tables $found]
    }

    # written whole or not at all
    file mkdir [file dirname $output]
    set partial $output.partial
    set file [open $partial w]
    puts -nonewline $file [text $kit $sweeps $tables $command]
    close $file
    file rename -force $partial $output
    return [llength $jobs]
}

# A fits file is read in a safe interpreter that offers only set.
proc bss::fit::load {path {kit ""}} {
    if {![file readable $path]} {
        error "fits file $path is missing"
    }
    set fits [bss::read_table $path fit {set array} "fits file"]
    if {![dict exists $fits kit] || ![dict exists $fits corners]} {
        error "fits file $path names no kit or corners"
    }
    if {$kit ne "" && [dict get $fits kit] ne $kit} {
        error "fits file $path holds kit '[dict get $fits kit]', not '$kit'"
    }
    return $fits
}

proc bss::fit::table {fits name corner temp} {
    if {![dict exists $fits $name,$corner,$temp]} {
        error "the fits hold no $name at corner $corner and $temp C"
    }
    return [dict get $fits $name,$corner,$temp]
}

# on-resistance times width at a gate-to-source and a source voltage
proc bss::fit::ron_ohm_um {fits corner temp vgs source} {
    set table [table $fits ron_ohm_um $corner $temp]
    set column {}
    foreach row $table {
        lappend column [interpolate [dict get $fits ron_vgs_v] $row $vgs]
    }
    return [interpolate [dict get $fits ron_source_v] $column $source]
}

proc bss::fit::charge_pc_per_um {fits corner temp gate source} {
    set row [lsearch -exact -real [dict get $fits charge_source_v] $source]
    if {$row < 0} {
        error "the charge fit holds no source voltage $source"
    }
    set table [table $fits charge_pc_per_um $corner $temp]
    return [interpolate [dict get $fits charge_gate_v] [lindex $table $row] $gate]
}

proc bss::fit::driver_ua_per_um {fits corner temp vsg} {
    return [interpolate [dict get $fits driver_vsg_v] [table $fits driver_ua_per_um $corner $temp] $vsg]
}

# diode voltage at a current, in log of the current
proc bss::fit::diode_v {fits corner temp current {source 0}} {
    set row [lsearch -exact -real [dict get $fits diode_source_v] $source]
    if {$row < 0} {
        error "the diode fit holds no source voltage $source"
    }
    if {$current <= 0} {
        error "a diode current must be positive, not $current"
    }
    set logs {}
    foreach value [dict get $fits diode_current_a] {
        lappend logs [expr {log($value)}]
    }
    set table [table $fits diode_v $corner $temp]
    return [interpolate $logs [lindex $table $row] [expr {log($current)}]]
}

# The gate-source voltage of a diode-connected nfet of another WIDTH and
# LENGTH at CURRENT. It carries the current density of the fitted diode at
# the current scaled by the fitted W/L over its own, which leaves out the
# narrow-width and short-channel differences between the two geometries.
proc bss::fit::scaled_diode_v {fits corner temp current width length {source 0}} {
    foreach {name value} [list current $current width $width length $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a diode $name must be a positive number, not '$value'"
        }
    }
    foreach key {diode_w_um diode_l_um diode_current_a} {
        if {![dict exists $fits $key]} {
            error "the fits hold no $key"
        }
    }
    set ratio [expr {double([dict get $fits diode_w_um]) / [dict get $fits diode_l_um] / (double($width) / $length)}]
    set scaled [expr {$current * $ratio}]

    # the table's ends, with the tolerance of interpolate in the log
    set currents [dict get $fits diode_current_a]
    set low [::tcl::mathfunc::min {*}$currents]
    set high [::tcl::mathfunc::max {*}$currents]
    if {log($scaled) < log($low) - 1e-9 || log($scaled) > log($high) + 1e-9} {
        error "a diode of W $width, L $length at $current A carries [format %.5g $scaled] A in the fitted diode, outside the fitted currents from $low to $high A"
    }
    return [diode_v $fits $corner $temp $scaled $source]
}

# The clamp voltage from BOOT to Pn: n_clamp reference diodes at the
# reference current, then the follower's gate-source voltage at its current.
# Each device has its body on its own source, as the fitted diode must have.
proc bss::fit::clamp_v {fits sizes corner temp reference follower} {
    if {![dict exists $fits diode_body]} {
        error "the fits hold no diode_body"
    }
    if {[dict get $fits diode_body] ne "source"} {
        error "the clamp voltage needs a diode fitted with its body on its source, not on its [dict get $fits diode_body]"
    }
    foreach key {n_clamp w_clamp_um l_clamp_um w_follower_um l_follower_um} {
        if {![dict exists $sizes $key]} {
            error "the sizes hold no $key"
        }
    }
    set count [dict get $sizes n_clamp]
    if {![string is integer -strict $count] || $count < 1} {
        error "n_clamp must be a whole number of at least 1, not '$count'"
    }
    set diode [scaled_diode_v $fits $corner $temp $reference [dict get $sizes w_clamp_um] [dict get $sizes l_clamp_um]]
    set gate [scaled_diode_v $fits $corner $temp $follower [dict get $sizes w_follower_um] [dict get $sizes l_follower_um]]
    return [expr {$count * $diode + $gate}]
}

proc bss::fit::leakage_na_per_um {fits corner temp drain} {
    return [interpolate [dict get $fits leakage_drain_v] [table $fits leakage_na_per_um $corner $temp] $drain]
}

proc bss::fit::resistor_ohm {fits corner temp width length} {
    set index [lsearch -exact -real [dict get $fits resistor_width_um] $width]
    if {$index < 0} {
        error "the resistor fit holds no width $width"
    }
    set sheet [lindex [table $fits sheet_ohm $corner $temp] $index]
    set head [lindex [table $fits head_ohm $corner $temp] $index]
    return [expr {$sheet * $length / $width + 2.0 * $head}]
}

# The greatest or least of a figure over every corner and temperature of the
# fits, with its case. GETTER is a command prefix that takes fits, corner and
# temperature before ARGS. On a tie the first case in the fits' order stands.
proc bss::fit::extreme {fits sense getter args} {
    if {$sense ni {max min}} {
        error "sense is max or min, not '$sense'"
    }
    set best ""
    foreach corner [dict get $fits corners] {
        foreach temp [dict get $fits temp_c] {
            set value [{*}$getter $fits $corner $temp {*}$args]
            if {$best eq "" || ($sense eq "max" && $value > [lindex $best 0])
                    || ($sense eq "min" && $value < [lindex $best 0])} {
                set best [list $value $corner $temp]
            }
        }
    }
    if {$best eq ""} {
        error "the fits hold no corner or temperature"
    }
    return $best
}
