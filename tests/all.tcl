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

# Every file runs in its own tclsh, as many at once as there are cores,
# and the outputs are read in the order of the file names.
set cores 1
if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
    set cores $count
}
set queue [lsort [glob -directory $here *.test]]
set running 0
array set outputs {}

proc start {path} {
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    fconfigure $channel -blocking 0
    set ::outputs($path) ""
    fileevent $channel readable [list collect $channel $path]
    incr ::running
}

proc collect {channel path} {
    append ::outputs($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr ::running -1
    if {[llength $::queue] > 0} {
        start [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
    }
    if {$::running == 0} {
        set ::done 1
    }
}

set paths $queue
while {$running < $cores && [llength $queue] > 0} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
vwait done

set passed 0
set failed {}
set broken {}
foreach path $paths {
    set name [file tail $path]
    set output [string trimright $outputs($path)]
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
