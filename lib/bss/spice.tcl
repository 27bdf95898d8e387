namespace eval bss::spice {}

# The cards of a netlist, lower-cased as ngspice reads them, with comments
# dropped and continuation lines joined. Each card is {LINE TEXT}.
proc bss::spice::cards {text source} {
    set cards {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$source:$lineno: a continuation line with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string tolower [string range $line 1 end]]"
            continue
        }
        lappend cards [list $lineno [string tolower $line]]
    }
    return $cards
}

# The words of a card. Tcl's list reader would choke on braces and quotes,
# which SPICE allows in values, so the card is split on white space.
proc bss::spice::words {text} {
    return [regexp -all -inline {\S+} $text]
}

# Subcircuit definitions: a dict from name to {ports PORTS cards CARDS}.
# Element cards outside any subcircuit are refused, because a netlist given to
# a bench holds definitions only.
proc bss::spice::subckts {cards source} {
    set subckts [dict create]
    set current ""
    foreach card $cards {
        lassign $card lineno text
        set words [words $text]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} {
                    error "$source:$lineno: .subckt inside the subcircuit $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$source:$lineno: .subckt without a name"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set subckts $current [dict create ports $ports cards {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$source:$lineno: .ends with no subcircuit open"
                }
                set current ""
            }
            .end - .param - .option - .options - .global - .include - .lib {
            }
            .* {
                error "$source:$lineno: cannot parse '$text'"
            }
            default {
                if {$current eq ""} {
                    error "$source:$lineno: an element outside any subcircuit: '$text'"
                }
                dict with subckts $current {
                    lappend cards $card
                }
            }
        }
    }
    if {$current ne ""} {
        error "$source: the subcircuit $current has no .ends"
    }
    return $subckts
}

# An instance card: name, nodes, the subcircuit or model, and its parameters.
proc bss::spice::instance {text} {
    set words [words $text]
    set name [lindex $words 0]
    set split [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set split $index
            break
        }
    }
    set model [lindex $words [expr {$split - 1}]]
    set nodes [lrange $words 1 [expr {$split - 2}]]
    set params [dict create]
    foreach word [lrange $words $split end] {
        if {![regexp {^([a-z_][a-z0-9_]*)=(.+)$} $word -> key value]} {
            error "cannot read the parameter '$word'"
        }
        dict set params $key $value
    }
    return [list $name $nodes $model $params]
}

# Every device under the subcircuit TOP, instantiated as INSTANCE with its
# ports on the nets in PORTMAP (a dict from port to net). A device is an
# instance of a model in MODELS, a list of names. Each is a dict with path,
# model, nodes (the ngspice names of its terminals, in card order) and params.
# Resistors and capacitors written as R and C cards are wiring from an
# extraction and are skipped. Any other element is refused.
proc bss::spice::flatten {subckts top instance portmap models {depth 0}} {
    if {$depth > 20} {
        error "subcircuits nest deeper than 20 levels under $top"
    }
    if {![dict exists $subckts $top]} {
        error "the netlist defines no subcircuit $top"
    }
    set ports [dict get $subckts $top ports]
    set devices {}
    foreach card [dict get $subckts $top cards] {
        lassign $card lineno text
        set letter [string index $text 0]
        if {$letter in {r c}} {
            if {[llength [words $text]] < 4} {
                error "line $lineno: cannot parse '$text'"
            }
            continue
        }
        if {$letter ne "x"} {
            error "line $lineno: the element '$text' is neither a device of the kit nor a subcircuit"
        }
        if {[catch {instance $text} parsed]} {
            error "line $lineno: $parsed"
        }
        lassign $parsed name nodes model params

        # nets in this subcircuit's frame, mapped to ngspice's flat names
        set mapped {}
        foreach node $nodes {
            if {$node in {0 gnd}} {
                lappend mapped 0
            } elseif {[dict exists $portmap $node]} {
                lappend mapped [dict get $portmap $node]
            } else {
                lappend mapped $instance.$node
            }
        }
        set path $instance.$name

        if {[dict exists $subckts $model]} {
            set inner [dict get $subckts $model ports]
            if {[llength $inner] != [llength $mapped]} {
                error "line $lineno: $name gives [llength $mapped] nodes to $model, which has [llength $inner] ports"
            }
            set map [dict create]
            foreach port $inner net $mapped {
                dict set map $port $net
            }
            lappend devices {*}[flatten $subckts $model $path $map $models [expr {$depth + 1}]]
        } elseif {$model in $models} {
            lappend devices [dict create path $path model $model nodes $mapped params $params]
        } else {
            error "line $lineno: $name is an instance of '$model', which is neither a subcircuit of the netlist nor a device of the safe-operating-area table"
        }
    }
    return $devices
}

# a number with an engineering suffix, as SPICE writes it
proc bss::spice::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} [string tolower $text] -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale $suffix]}]
}
