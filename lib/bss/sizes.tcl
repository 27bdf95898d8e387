namespace eval bss::sizes {}

proc bss::sizes::path {kit {root ""}} {
    if {$root eq ""} {
        set root $::bss::root
    }
    return [file join $root sizes $kit.tcl]
}

# Every line is blank, a comment or 'set size(NAME) NUMBER'. Anything else
# stops the reader, because xschem turns a failed substitution into a silent '?'.
proc bss::sizes::parse {text source} {
    set sizes [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^set size\\((\[a-z\]\[a-z0-9_\]*)\\) ($number)\$" $line -> name value]} {
            error "$source:$lineno: garbled size line '$line'"
        }
        if {[dict exists $sizes $name]} {
            error "$source:$lineno: size '$name' is set twice"
        }
        dict set sizes $name $value
    }
    if {[dict size $sizes] == 0} {
        error "$source: no sizes"
    }
    return $sizes
}

proc bss::sizes::read {kit {root ""}} {
    bss::kit::check_name $kit $root
    set path [path $kit $root]
    if {![file readable $path]} {
        error "size file $path is missing"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    return [parse $text $path]
}

proc bss::sizes::require {sizes names source} {
    foreach name $names {
        if {![dict exists $sizes $name]} {
            error "$source has no size '$name'"
        }
    }
}
