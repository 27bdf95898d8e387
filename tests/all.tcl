set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# listed misses
# A failing case named as bss:tests:CASE in the pending list does not fail the
# run. A listed case that passes or no longer exists does, so the row goes.
set listed {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set file [open $pending]
    foreach line [split [read $file] \n] {
        if {[regexp {^bss:tests:(\S+)\s} $line -> name]} {
            lappend listed $name
        }
    }
    close $file
}

set passed 0
set failed {}
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    foreach line [split $output \n] {
        # tcltest names a failed case twice, before and after its details
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test] && $test ni $failed} {
            lappend failed $test
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        lappend broken $name
        puts "$name: no summary, the file did not run to its end"
        puts $output
        continue
    }
    if {$skipped > 0} {
        lappend broken $name
        puts "$name: $skipped skipped, which counts as a failure"
    }
    incr passed $good
    puts [format "%-16s %3d passed, %d failed" $name $good $bad]
    if {$bad > 0} {
        puts $output
    }
}

set unlisted {}
foreach test $failed {
    if {$test in $listed} {
        puts "listed miss: $test"
    } else {
        lappend unlisted $test
    }
}
foreach test $listed {
    if {$test ni $failed} {
        lappend broken "bss:tests:$test"
        puts "bss:tests:$test is listed as a miss but did not fail; remove the row"
    }
}

puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unlisted] + [llength $broken] > 0}]
