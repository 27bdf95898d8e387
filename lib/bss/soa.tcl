namespace eval bss::soa {
    variable kinds {
        nfet {terminals vgs vgd vds vbs_min vbs_max}
        pfet {terminals vgs vgd vds vbs_min vbs_max}
        resistor {terminals}
        capacitor {terminals v}
    }
    variable pairs {VGS VGD VDS VBS V I}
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
                # current reaches the limit, at its present resistance. Under
                # the limit that figure is left to a table without a voltage
                # limit, because a capacitive current through a segment with
                # nothing across it would read as a margin of 0 V.
                set limit [expr {[dict get $entry current_ua_per_um] * 1e-6 * $width}]
                if {abs($current) > 1e-15 && (abs($current) > $limit || ![dict exists $entry v])} {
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

# The least margin of one device over a run, as {margin pair index}, with
# the arithmetic of margin at each point and the first point of the least
# margin kept. SERIES is a dict from each terminal to its values, or to an
# empty list for a terminal on ground, and CURRENT is the list of the
# device's currents where the table limits it. Points before FIRST and from
# COUNT on are left out, and so are the pairs named in SKIP. A device left
# with no pair to judge returns an empty margin.
proc bss::soa::least {entry series count first {current ""} {width ""} {skip {}}} {
    variable pairs
    set kind [dict get $entry kind]
    foreach name $skip {
        if {$name ni $pairs} {
            error "no pair '$name' to leave out; the pairs are [join $pairs {, }]"
        }
    }
    set columns {}
    foreach terminal [dict get $entry terminals] {
        if {![dict exists $series $terminal]} {
            error "no voltage for the terminal $terminal"
        }
        set values [dict get $series $terminal]
        if {[llength $values] == 0} {
            set values [lrepeat $count 0.0]
        }
        if {[llength $values] < $count} {
            error "the terminal $terminal has [llength $values] values where the run has $count"
        }
        lappend columns [lrange $values $first [expr {$count - 1}]]
    }
    if {$first >= $count} {
        error "no point from index $first of $count"
    }
    set least ""
    set index $first
    switch -- $kind {
        nfet - pfet {
            foreach key {vgs vgd vds vbs_max vbs_min} {
                set $key [dict get $entry $key]
            }
            set judged [lmap name {VGS VGD VDS VBS} {expr {$name ni $skip}}]
            lassign $judged gate_judged drain_judged channel_judged body_judged
            if {!($gate_judged || $drain_judged || $channel_judged || $body_judged)} {
                return ""
            }
            # min, max and abs spelled out, as they are calls in Tcl
            set lower [expr {$kind eq "nfet"}]
            foreach d [lindex $columns 0] g [lindex $columns 1] s [lindex $columns 2] b [lindex $columns 3] {
                if {($d < $s) == $lower} {
                    set source $d
                    set drain $s
                } else {
                    set source $s
                    set drain $d
                }
                set vbs [expr {$b - $source}]
                set value ""
                if {$gate_judged} {
                    set gate [expr {$g - $source}]
                    if {$gate < 0} {
                        set gate [expr {-$gate}]
                    }
                    set value [expr {$vgs - $gate}]
                    set pair VGS
                }
                if {$drain_judged} {
                    set gate [expr {$g - $drain}]
                    if {$gate < 0} {
                        set gate [expr {-$gate}]
                    }
                    set check [expr {$vgd - $gate}]
                    if {$value eq "" || $check < $value} {
                        set value $check
                        set pair VGD
                    }
                }
                if {$channel_judged} {
                    set channel [expr {$drain - $source}]
                    if {$channel < 0} {
                        set channel [expr {-$channel}]
                    }
                    set check [expr {$vds - $channel}]
                    if {$value eq "" || $check < $value} {
                        set value $check
                        set pair VDS
                    }
                }
                if {$body_judged} {
                    set check [expr {$vbs_max - $vbs}]
                    if {$value eq "" || $check < $value} {
                        set value $check
                        set pair VBS
                    }
                    set check [expr {$vbs - $vbs_min}]
                    if {$check < $value} {
                        set value $check
                        set pair VBS
                    }
                }
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $pair $index]
                }
                incr index
            }
        }
        resistor - capacitor {
            set limited [dict exists $entry current_ua_per_um]
            if {$limited} {
                if {$current eq "" || $width eq "" || $width <= 0} {
                    error "a resistor with a current limit needs its current and width"
                }
                if {[llength $current] < $count} {
                    error "the current has [llength $current] values where the run has $count"
                }
                set limit [expr {[dict get $entry current_ua_per_um] * 1e-6 * $width}]
                set currents [lrange $current $first [expr {$count - 1}]]
            } else {
                set currents [lrepeat [expr {$count - $first}] 0.0]
            }
            set rated [expr {[dict exists $entry v] && "V" ni $skip}]
            if {$rated} {
                set v [dict get $entry v]
            }
            set limited [expr {$limited && "I" ni $skip}]
            if {!$rated && !$limited} {
                if {[dict exists $entry v] || [dict exists $entry current_ua_per_um]} {
                    return ""
                }
                error "the table checks nothing for a $kind"
            }
            foreach one [lindex $columns 0] two [lindex $columns 1] here $currents {
                set across [expr {abs($one - $two)}]
                set value ""
                if {$rated} {
                    set value [expr {$v - $across}]
                    set pair V
                }
                if {$limited && abs($here) > 1e-15 && (abs($here) > $limit || !$rated)} {
                    set check [expr {$across * ($limit / abs($here) - 1.0)}]
                    if {$value eq "" || $check < $value} {
                        set value $check
                        set pair I
                    }
                }
                if {$value eq ""} {
                    error "the table checks nothing for a $kind"
                }
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $pair $index]
                }
                incr index
            }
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
