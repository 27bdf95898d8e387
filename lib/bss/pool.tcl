namespace eval bss::pool {
    variable state
}

# Runs each job as 'ngspice -b DECK' in the run folder of a free worker, at
# most COUNT at a time. A job is a dict with name, deck and spiceinit (texts).
# PROGRESS is called as 'PROGRESS name status ended total' as each run ends.
# Returns a dict from each job's name to {folder status}, where the folder
# holds NAME.spice, NAME.log and whatever the deck wrote.
proc bss::pool::run {jobs count folder progress} {
    variable state
    if {![string is integer -strict $count] || $count < 1} {
        error "the worker count must be a whole number of 1 or more, not '$count'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # one run folder per worker
    set workers {}
    for {set index 1} {$index <= min($count, [llength $jobs])} {incr index} {
        set path [file join $folder worker-$index]
        file mkdir $path
        lappend workers $path
    }

    set state(waiting) $jobs
    set state(free) $workers
    set state(running) 0
    set state(progress) $progress
    set state(finished) 0
    set state(total) [llength $jobs]
    set state(results) [dict create]
    set state(error) ""
    start
    while {$state(running) > 0} {
        vwait ::bss::pool::state(finished)
    }
    if {$state(error) ne ""} {
        error $state(error)
    }
    return $state(results)
}

proc bss::pool::start {} {
    variable state
    while {[llength $state(waiting)] > 0 && [llength $state(free)] > 0} {
        set job [lindex $state(waiting) 0]
        set state(waiting) [lrange $state(waiting) 1 end]
        set worker [lindex $state(free) 0]
        set state(free) [lrange $state(free) 1 end]

        set name [dict get $job name]
        set deck [file join $worker $name.spice]
        set file [open $deck w]
        puts -nonewline $file [dict get $job deck]
        close $file
        if {[dict exists $job spiceinit]} {
            set file [open [file join $worker .spiceinit] w]
            puts -nonewline $file [dict get $job spiceinit]
            close $file
        }

        # ngspice reads .spiceinit from the folder it starts in
        set here [pwd]
        cd $worker
        try {
            set channel [open |[list ngspice -b $name.spice 2>@1] r]
        } finally {
            cd $here
        }
        fconfigure $channel -blocking 0
        set state(output,$channel) ""
        fileevent $channel readable [list ::bss::pool::collect $channel $name $worker]
        incr state(running)
    }
}

proc bss::pool::collect {channel name worker} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    # a non-zero exit shows as an error from close
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
            append state(output,$channel) \n$message
        }
    }
    set output $state(output,$channel)
    unset state(output,$channel)

    set log [open [file join $worker $name.log] w]
    puts -nonewline $log $output
    close $log

    incr state(running) -1
    lappend state(free) $worker
    dict set state(results) $name [list $worker $status]
    if {[catch {{*}$state(progress) $name $status [dict size $state(results)] $state(total)} message]} {
        set state(error) $message
    }
    if {[catch start message]} {
        set state(error) $message
    }
    incr state(finished)
}
