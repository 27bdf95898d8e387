namespace eval bss::netlist {}

# A netlist written from the schematics must carry plain numbers. xschem writes
# '?' where a tcleval substitution failed, and leaves tcleval or a quoted
# expression where a size was not substituted.
proc bss::netlist::check_numbers {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set cards [regsub -all {\n\+} $text { }]
    set lineno 0
    set devices 0
    foreach card [split $cards \n] {
        incr lineno
        set card [string trim $card]
        if {$card eq "" || [string index $card 0] in {* .}} {
            continue
        }
        if {[regexp -nocase {tcleval|\?|'|\{|\}} $card]} {
            error "$path: card $lineno holds an unresolved value: $card"
        }
        foreach word [lrange [split $card] 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value]
                    && ![string is double -strict $value]} {
                error "$path: card $lineno gives $key the value '$value', not a number"
            }
        }
        incr devices
    }
    if {$devices == 0} {
        error "netlist $path holds no device"
    }
    return $devices
}
