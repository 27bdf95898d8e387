source [file join [file dirname [info script]] common.tcl]

# Each kind of fit is checked at one point per kit against a second
# simulation made another way: another width, another number of fingers,
# a gate charged by a constant current, a diode at four times the width and
# current, a resistor of a third length. Two ngspice runs per kit.

proc second_decks {kit} {
    set table [bss::kit::load $kit]
    set suffix [dict get $table length_suffix]
    set fingers [dict get $table fingers_word]
    set nfet [dict get $table nfet]
    set pfet [dict get $table pfet]
    set l [dict get $table l_min_nfet_um]
    set lp [dict get $table l_min_pfet_um]
    lassign [dict get $table vc_v] vc_min
    lassign [dict get $table rail_v] rail_min rail_max
    set diode_body [expr {[dict get $table diode_body] eq "source" ? "ds" : "0"}]
    set diode_w [expr {4 * [dict get $table diode_w_um]}]
    set width [lindex [dict get $table resistor_width_um] 2]

    # slow corner, hot: on-resistance and off current
    set slow [list "* second simulation of $kit at ss, 125 C" {*}[bss::fit::models $table ss] ".temp 125"]
    lappend slow "vsource s 0 $rail_max" "vgate g s $vc_min" "vdrain d s 0.05"
    lappend slow "xswitch d g s 0 $nfet w=200$suffix l=$l$suffix $fingers=2"
    lappend slow "vleak ld 0 $rail_max" "xleak ld 0 0 0 $nfet w=100$suffix l=$l$suffix $fingers=5"
    lappend slow ".control" "op"
    lappend slow "let ron = 0.05 / (-i(vdrain)) * 200" "echo second ron $&ron"
    lappend slow "let leak = -i(vleak) * 1e9 / 100" "echo second leakage $&leak"
    lappend slow ".endc" ".end"

    # typical corner, room temperature: charge, driver, diode and resistor
    set typical [list "* second simulation of $kit at tt, 27 C" {*}[bss::fit::models $table tt] ".temp 27"]
    lappend typical "icharge 0 cg pwl(0 0 1n 10u)" "rcharge cg 0 1e12"
    lappend typical "xcharge 0 cg 0 0 $nfet w=100$suffix l=$l$suffix $fingers=5"
    lappend typical "vdriver ps 0 $vc_min" "vdrive ps pg 3.0"
    lappend typical "xdriver 0 pg ps ps $pfet w=100$suffix l=$lp$suffix $fingers=5"
    lappend typical "idiode 0 dd 40u" "vdiodesource ds 0 0"
    lappend typical "xdiode dd dd ds $diode_body $nfet w=$diode_w$suffix l=[dict get $table diode_l_um]$suffix $fingers=1"
    lappend typical "vres rr 0 0.1" "xres rr 0 0 [dict get $table resistor] w=$width$suffix l=25$suffix"
    lappend typical ".control" "op"
    lappend typical "let driver = -i(vdriver) * 1e6 / 100" "echo second driver $&driver"
    lappend typical "let diode = v(dd) - v(ds)" "echo second diode $&diode"
    lappend typical "let res = 0.1 / (-i(vres))" "echo second resistor $&res"
    lappend typical "tran 0.1n 600n"
    lappend typical "meas tran crossing when v(cg)=3.0 rise=1"
    lappend typical "let charge = 10e-6 * crossing * 1e12 / 100" "echo second charge $&charge"
    lappend typical ".endc" ".end"

    set spiceinit [bss::fit::spiceinit $table]
    return [list \
        [dict create name ${kit}_slow deck "[join $slow \n]\n" spiceinit $spiceinit] \
        [dict create name ${kit}_typical deck "[join $typical \n]\n" spiceinit $spiceinit]]
}

# every figure that the second runs printed, by kit
proc second_figures {} {
    set jobs [concat [second_decks sky130] [second_decks sg13g2]]
    set folder [file join [temporaryDirectory] second]
    file delete -force $folder
    set runs [bss::pool::run $jobs 4 $folder {apply {args {}}}]
    set figures [dict create]
    dict for {name run} $runs {
        lassign $run worker status
        set file [open [file join $worker $name.log]]
        set text [read $file]
        close $file
        if {$status != 0 || [llength [bss::fit::log_errors $text]] > 0} {
            error "second run $name failed: [lindex [bss::fit::log_errors $text] 0] (status $status)"
        }
        set kit [lindex [split $name _] 0]
        foreach {line figure value} [regexp -all -inline -line {^second (\w+) (\S+)$} $text] {
            dict set figures $kit $figure $value
        }
    }
    return $figures
}

set figures [second_figures]

proc fits_of {kit} {
    return [bss::fit::load [file join $::bss::root fits $kit.tcl] $kit]
}

proc ratio {kit figure fitted} {
    set second [dict get $::figures $kit $figure]
    return [format %.3f [expr {$fitted / $second}]]
}

foreach kit {sky130 sg13g2} {
    set table [bss::kit::load $kit]
    lassign [dict get $table vc_v] vc_min
    lassign [dict get $table rail_v] rail_min rail_max

    test fit-second-ron-$kit "$kit Ron*W at ss, 125 C, VC minimum and the highest rail agrees with a 200 um device of two fingers within 1 %" -body {
        set ratio [ratio $kit ron [bss::fit::ron_ohm_um [fits_of $kit] ss 125 $vc_min $rail_max]]
        expr {abs($ratio - 1) <= 0.01 ? "agree" : "ratio $ratio"}
    } -result agree

    test fit-second-leakage-$kit "$kit off current at ss, 125 C and the highest rail agrees with a 100 um device of five fingers within 5 %" -body {
        set ratio [ratio $kit leakage [bss::fit::leakage_na_per_um [fits_of $kit] ss 125 $rail_max]]
        expr {abs($ratio - 1) <= 0.05 ? "agree" : "ratio $ratio"}
    } -result agree

    test fit-second-charge-$kit "$kit gate charge to 3 V agrees with a gate charged by 10 uA within 3 %" -body {
        set ratio [ratio $kit charge [bss::fit::charge_pc_per_um [fits_of $kit] tt 27 3.0 0]]
        expr {abs($ratio - 1) <= 0.03 ? "agree" : "ratio $ratio"}
    } -result agree

    test fit-second-driver-$kit "$kit driver current at VSG 3 V agrees with a 100 um pfet of five fingers within 3 %" -body {
        set ratio [ratio $kit driver [bss::fit::driver_ua_per_um [fits_of $kit] tt 27 3.0]]
        expr {abs($ratio - 1) <= 0.03 ? "agree" : "ratio $ratio"}
    } -result agree

    test fit-second-diode-$kit "$kit diode voltage at 10 uA agrees within 5 mV with four times the width at 40 uA" -body {
        set fitted [bss::fit::diode_v [fits_of $kit] tt 27 1e-5]
        set difference [expr {$fitted - [dict get $figures $kit diode]}]
        expr {abs($difference) <= 0.005 ? "agree" : "difference $difference V"}
    } -result agree

    test fit-second-resistor-$kit "$kit resistor of 25 um agrees with sheet and heads fitted at 10 and 50 um within 1 %" -body {
        set width [lindex [dict get $table resistor_width_um] 2]
        set ratio [ratio $kit resistor [bss::fit::resistor_ohm [fits_of $kit] tt 27 $width 25]]
        expr {abs($ratio - 1) <= 0.01 ? "agree" : "ratio $ratio"}
    } -result agree
}

file delete -force [file join [temporaryDirectory] second]
cleanupTests
