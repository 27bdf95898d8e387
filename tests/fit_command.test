source [file join [file dirname [info script]] common.tcl]

# A copy of the tool with its kit tables and committed fits, so that a test
# can change a table or a fits file without touching the project's own.
proc copy_root {} {
    set root [file join [temporaryDirectory] root]
    file delete -force $root
    file mkdir $root
    foreach folder {bin lib kits fits} {
        file copy [file join $::bss::root $folder] [file join $root $folder]
    }
    file mkdir [file join $root build sg13g2]
    set file [open [file join $root build sg13g2 fits.tcl] w]
    puts $file "# an earlier output, which a failed fit must leave as it is"
    close $file
    return $root
}

proc append_line {path line} {
    set file [open $path a]
    puts $file $line
    close $file
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs the copy's fit with ngspice looked up in PATH_FRONT first, or with a
# PATH that holds no ngspice at all when PATH_FRONT is 'none'.
proc run_fit {root arguments {path_front ""}} {
    set saved $::env(PATH)
    if {$path_front eq "none"} {
        set ::env(PATH) [file join [temporaryDirectory] empty]
        file mkdir $::env(PATH)
    } elseif {$path_front ne ""} {
        set ::env(PATH) $path_front:$saved
    }
    try {
        set status [catch {exec [info nameofexecutable] [file join $root bin bieswitchsizer] fit {*}$arguments 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    return [list $status $output]
}

# the two outputs that a failed fit must leave as they were
proc outputs {root} {
    list [read_text [file join $root fits sg13g2.tcl]] [read_text [file join $root build sg13g2 fits.tcl]]
}

proc fake {name} {
    return [case_file fakespice $name]
}

test fit-command-help {fit --help names the command and its options} -body {
    lassign [run_fit $::bss::root --help] status output
    list $status [string match "*fit --kit KIT \\\[--jobs N\\\] \\\[--output FILE\\\]*" $output]
} -result {0 1}

test fit-command-nokit {the made-up kit nokit fails and names the kit} -setup {
    set root [copy_root]
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit nokit}] status output
    list $status [string match "*unknown kit 'nokit'*" $output] [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-no-kit {fit without --kit fails} -body {
    lassign [run_fit [copy_root] {--jobs 2}] status output
    list $status [string match "*fit needs --kit KIT*" $output]
} -result {1 1}

test fit-command-unknown-option {an unknown option fails} -body {
    lassign [run_fit [copy_root] {--kit sg13g2 --corner ss}] status output
    list $status [string match "*fit has no option '--corner'*" $output]
} -result {1 1}

test fit-command-zero-jobs {a worker count of 0 fails} -body {
    lassign [run_fit [copy_root] {--kit sg13g2 --jobs 0}] status output
    list $status [string match "*worker count must be a whole number of 1 or more, not '0'*" $output]
} -result {1 1}

test fit-command-garbled-kit {a garbled kit table fails and names the table} -setup {
    set root [copy_root]
    append_line [file join $root kits sg13g2.tcl] "set kit(vc_v) \{3.0 3.6"
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2}] status output
    list $status [string match "*kit table *sg13g2.tcl is garbled*" $output] [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-empty-sweep {an empty sweep fails and names the sweep} -setup {
    set root [copy_root]
    append_line [file join $root kits sg13g2.tcl] "set kit(diode_current_a) {}"
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2}] status output
    list $status [string match "*sweep diode_current_a is empty*" $output] [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-no-ngspice {a PATH without ngspice fails and says so} -setup {
    set root [copy_root]
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2 --jobs 1} none] status output
    list $status [string match "*ngspice is not on PATH*" $output] [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-failed-run {an ngspice run that exits non-zero fails and names its corner} -setup {
    set root [copy_root]
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2 --jobs 2} [fake failing]] status output
    list $status [regexp {ngspice run of sg13g2 at corner (tt|ss|ff|sf|fs) failed: exit status 1} $output] \
        [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-error-line {an error line in a run that exits 0 fails} -setup {
    set root [copy_root]
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2 --jobs 2} [fake error_line]] status output
    list $status [string match "*failed: Error: unknown subckt: xron*" $output] [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-no-data {a run that writes no data fails and names the missing file} -setup {
    set root [copy_root]
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2 --jobs 2} [fake silent]] status output
    list $status [string match "*could not be read: *ngspice wrote no tt_ron_-40.dat*" $output] \
        [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-garbled-data {a run whose data is not numbers fails} -setup {
    set root [copy_root]
    set before [outputs $root]
} -body {
    lassign [run_fit $root {--kit sg13g2 --jobs 2} [fake garbled]] status output
    list $status [string match "*could not be read: *tt_ron_-40.dat:2: 'garbled' is not a number*" $output] \
        [expr {[outputs $root] eq $before}]
} -result {1 1 1}

test fit-command-progress {a line of progress is printed as each run ends} -setup {
    set root [copy_root]
} -body {
    lassign [run_fit $root {--kit sg13g2 --jobs 2} [fake failing]] status output
    llength [regexp -all -inline {fit sg13g2: corner \w+ failed, \d of 5} $output]
} -result 5

# With one worker every corner runs in the same folder, so a run must not
# read the data files of the corner before it.
test fit-command-one-worker {a fit with one worker equals the committed fits} -setup {
    set root [copy_root]
    set output [file join [temporaryDirectory] one_worker.tcl]
} -body {
    lassign [run_fit $root [list --kit sg13g2 --jobs 1 --output $output]] status text
    list $status [expr {[read_text $output] eq [read_text [file join $::bss::root fits sg13g2.tcl]]}]
} -cleanup {
    file delete -force $output
} -result {0 1}

file delete -force [file join [temporaryDirectory] root] [file join [temporaryDirectory] empty]
cleanupTests
