namespace eval bss::soa {
    variable kinds {
        nfet {terminals vgs vgd vds vbs_min vbs_max}
        pfet {terminals vgs vgd vds vbs_min vbs_max}
        resistor {terminals}
        capacitor {terminals v}
    }
}

proc bss::soa::path {kit {root ""}} {
    if {$root eq ""} {
        set root $::bss::root
    }
    return [file join $root kits $kit soa.tcl]
}

proc bss::soa::load {kit {root ""}} {
    variable kinds
    bss::kit::check_name $kit $root
    set path [path $kit $root]
    if {![file readable $path]} {
        error "safe-operating-area table $path is missing"
    }
    set table [bss::read_table $path soa {set array} "safe-operating-area table"]
    if {[dict size $table] == 0} {
        error "safe-operating-area table $path names no device"
    }

    dict for {model entry} $table {
        if {[catch {dict size $entry}] || ![dict exists $entry kind]} {
            error "safe-operating-area table $path: $model has no kind"
        }
        set kind [dict get $entry kind]
        if {![dict exists $kinds $kind]} {
            error "safe-operating-area table $path: $model is of the unknown kind '$kind'"
        }
        foreach key [dict get $kinds $kind] {
            if {![dict exists $entry $key]} {
                error "safe-operating-area table $path: $model has no '$key'"
            }
        }
        dict for {key value} $entry {
            if {$key in {kind terminals current_probe}} {
                continue
            }
            if {![string is double -strict $value]} {
                error "safe-operating-area table $path: $model $key '$value' is not a number"
            }
        }
        if {[dict exists $entry current_ua_per_um] && [dict get $entry current_probe] eq ""} {
            dict set entry current_probe ""
        }
        dict set table [string tolower $model] $entry
    }
    return $table
}

# The least margin of one device at one instant, as {margin pair}. VOLTS is a
# dict from each terminal to its voltage. CURRENT is the device's current in
# amperes and WIDTH its width in um, for a resistor with a current limit.
proc bss::soa::margin {entry volts {current ""} {width ""}} {
    set kind [dict get $entry kind]
    foreach terminal [dict get $entry terminals] {
        if {![dict exists $volts $terminal]} {
            error "no voltage for the terminal $terminal"
        }
    }
    set checks {}
    switch -- $kind {
        nfet - pfet {
            set d [dict get $volts d]
            set g [dict get $volts g]
            set s [dict get $volts s]
            set b [dict get $volts b]

            # the source is the lower channel terminal of an nfet and the
            # higher one of a pfet
            if {$kind eq "nfet"} {
                set source [expr {min($d, $s)}]
                set drain [expr {max($d, $s)}]
            } else {
                set source [expr {max($d, $s)}]
                set drain [expr {min($d, $s)}]
            }
            set vbs [expr {$b - $source}]
            lappend checks [expr {[dict get $entry vgs] - abs($g - $source)}] VGS
            lappend checks [expr {[dict get $entry vgd] - abs($g - $drain)}] VGD
            lappend checks [expr {[dict get $entry vds] - abs($drain - $source)}] VDS
            lappend checks [expr {[dict get $entry vbs_max] - $vbs}] VBS
            lappend checks [expr {$vbs - [dict get $entry vbs_min]}] VBS
        }
        resistor - capacitor {
            lassign [dict get $entry terminals] first second
            set across [expr {abs([dict get $volts $first] - [dict get $volts $second])}]
            if {[dict exists $entry v]} {
                lappend checks [expr {[dict get $entry v] - $across}] V
            }
            if {[dict exists $entry current_ua_per_um]} {
                if {$current eq "" || $width eq "" || $width <= 0} {
                    error "a resistor with a current limit needs its current and width"
                }
                # As a voltage: how much more the segment may hold before its
                # current reaches the limit, at its present resistance.
                set limit [expr {[dict get $entry current_ua_per_um] * 1e-6 * $width}]
                if {abs($current) > 1e-15} {
                    lappend checks [expr {$across * ($limit / abs($current) - 1.0)}] I
                }
            }
        }
    }
    if {[llength $checks] == 0} {
        error "the table checks nothing for a $kind"
    }
    set least ""
    foreach {value pair} $checks {
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $pair]
        }
    }
    return $least
}

# The width of a device in um, from its card's w and the table's scale.
proc bss::soa::width_um {entry params} {
    if {![dict exists $params w]} {
        error "the card gives no width"
    }
    set scale [expr {[dict exists $entry width_scale_um] ? [dict get $entry width_scale_um] : 1.0}]
    return [expr {[bss::spice::number [dict get $params w]] * $scale}]
}

# Refuses a device shorter than the length for which its limits hold.
proc bss::soa::check_length {entry params path} {
    if {![dict exists $entry l_min]} {
        return
    }
    if {![dict exists $params l]} {
        error "$path gives no length, and its limits hold only from [dict get $entry l_min] um"
    }
    set scale [expr {[dict exists $entry width_scale_um] ? [dict get $entry width_scale_um] : 1.0}]
    set length [expr {[bss::spice::number [dict get $params l]] * $scale}]
    if {$length < [dict get $entry l_min] - 1e-9} {
        error "$path is $length um long, and its limits hold only from [dict get $entry l_min] um"
    }
}
