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

# A table file is read in a safe interpreter that offers only the commands
# in ALLOWED, so a stray command in it is an error rather than a side effect.
# Returns the array NAME that the file sets, as a dict.
proc bss::read_table {path name allowed what} {
    set reader [interp create -safe]
    try {
        foreach command [$reader eval {info commands}] {
            if {$command ni [concat $allowed rename]} {
                $reader eval [list rename $command {}]
            }
        }
        $reader eval {rename rename {}}
        set file [open $path]
        set text [read $file]
        close $file
        if {[catch {$reader eval $text} message]} {
            error "$what $path is garbled: $message"
        }
        return [$reader eval [list array get $name]]
    } finally {
        interp delete $reader
    }
}

proc bss::kit::load {name {root ""}} {
    if {$root eq ""} {
        set root $::bss::root
    }
    check_name $name $root
    set path [file join $root kits $name.tcl]
    set table [bss::read_table $path kit {set expr array} "kit table"]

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
