lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss
set kit [bss::kit::load sky130]
set sizes [bss::sizes::read sky130]
set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]

proc size {name} {
    return [dict get $::sizes $name]
}

# The turn-off clamp against the kick held fully on, which is the longest
# kick that a slow gate discharge can give: BOOT at 10 V (VC 5.5 V over a
# 4.5 V rail), MK's gate at the highest VDD and its source at 0 V, as EN is
# once it has fallen. Each corner and temperature is one operating point.
set vdd [lindex [dict get $kit vdd_v] end]
set jobs {}
foreach {corner temp} {ff -40 ff 125 fs -40 fs 125 sf -40 sf 125 ss -40 ss 125 tt -40 tt 125} {
    set clamp "L=[size l_turnoff_clamp_um] W=[size w_turnoff_clamp_um] nf=[size fingers_turnoff_clamp]"
    set lines [list "* turn-off clamp with the kick held on, $corner, $temp C" {*}[bss::fit::models $kit $corner] ".temp $temp"]
    lappend lines "vboot boot 0 10" "vgate charged 0 $vdd"
    lappend lines "xq1 boot boot kq1 kq1 sky130_fd_pr__nfet_g5v0d10v5 $clamp"
    lappend lines "xq2 kq1 kq1 kq2 kq2 sky130_fd_pr__nfet_g5v0d10v5 $clamp"
    lappend lines "xq3 kq2 kq2 q q sky130_fd_pr__nfet_g5v0d10v5 $clamp"
    lappend lines "xmk q charged 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=[size l_kick_um] W=[size w_kick_um] nf=1"
    lappend lines ".control" "op" "let across = v(boot) - v(q)" "let kick = -i(vboot) * 1e3" \
        {echo "across = $&across"} {echo "kick = $&kick"} ".endc" ".end"
    lappend jobs [dict create name kick_${corner}_$temp deck "[join $lines \n]\n" spiceinit [bss::fit::spiceinit $kit]]
}
set folder [file join $::bss::root build kick]
file delete -force $folder
file mkdir $folder
set runs [bss::pool::run $jobs 4 $folder {apply {args {}}}]

# MT's current into P at that gate drive from the driver fit, and RQU's
# current from the resistor fit
puts "corner temp | BOOT less Q (V) | kick (mA) | MT (mA) | RQU (uA)"
foreach job $jobs {
    set name [dict get $job name]
    lassign [dict get $runs $name] worker status
    set file [open [file join $worker $name.log]]
    set text [read $file]
    close $file
    if {$status != 0 || [llength [bss::fit::log_errors $text]] > 0
            || ![regexp -line {^across = (\S+)} $text -> across] || ![regexp -line {^kick = (\S+)} $text -> kick]} {
        puts stderr "kick_hand: $name failed (see [file join $worker $name.log])"
        exit 1
    }
    lassign [lrange [split $name _] 1 2] corner temp
    set turnoff [expr {[bss::fit::driver_ua_per_um $fits $corner $temp $across] * [size w_turnoff_um] * 1e-3}]
    set release [expr {$across / [bss::fit::resistor_ohm $fits $corner $temp [size w_resistor_um] [size l_release_um]] * 1e6}]
    puts [format "%-4s %4d | %6.3f | %5.2f | %5.2f | %5.2f" $corner $temp $across $kick $turnoff $release]
}
