namespace eval bss::kit {}

proc bss::kit::known {{root ""}} {
    if {$root eq ""} {
        set root $::bss::root
    }
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root kits] *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

proc bss::kit::check_name {name {root ""}} {
    set known [known $root]
    if {$name ni $known} {
        error "unknown kit '$name' (known kits: [join $known {, }])"
    }
}

# The table is read in a safe interpreter that offers only set, expr and array,
# so a stray command in it is an error rather than a side effect.
proc bss::kit::load {name {root ""}} {
    if {$root eq ""} {
        set root $::bss::root
    }
    check_name $name $root
    set path [file join $root kits $name.tcl]

    set reader [interp create -safe]
    try {
        foreach command [$reader eval {info commands}] {
            if {$command ni {set expr array rename}} {
                $reader eval [list rename $command {}]
            }
        }
        $reader eval {rename rename {}}
        set file [open $path]
        set text [read $file]
        close $file
        if {[catch {$reader eval $text} message]} {
            error "kit table $path is garbled: $message"
        }
        set table [$reader eval {array get kit}]
    } finally {
        interp delete $reader
    }

    foreach key {name grid_um nfet} {
        if {![dict exists $table $key]} {
            error "kit table $path has no '$key'"
        }
    }
    if {[dict get $table name] ne $name} {
        error "kit table $path names kit '[dict get $table name]', not '$name'"
    }
    return $table
}
