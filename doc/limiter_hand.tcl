lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bss
set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
set sizes [bss::sizes::read sky130]
set fit_pfet_l [dict get [bss::kit::load sky130] l_min_pfet_um]

proc size {name} {
    return [dict get $::sizes $name]
}

proc resistor {fits corner temp length} {
    return [bss::fit::resistor_ohm $fits $corner $temp [size w_resistor_um] $length]
}

# The pfet gate drive at a current density, by bisection on the driver fit.
# The fit starts at 1.0 V, so a smaller drive reads as 1.0 V.
proc drive {fits corner temp density} {
    set low 1.0
    set high 5.5
    if {[bss::fit::driver_ua_per_um $fits $corner $temp $low] >= $density} {
        return $low
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($low + $high) / 2}]
        if {[bss::fit::driver_ua_per_um $fits $corner $temp $mid] < $density} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return $low
}

puts "corner temp vc | clamp tap gate hold | bias_ohm mi_vsg bias_ua shunt_ua standing_ua | decade plateau load_ua | driver_ma stack"
foreach {corner temp} {ff 125 tt 27 ss 125 sf 125 fs 125 ff -40 fs -40 ss -40 sf -40 tt -40} {
    foreach vc {5.5 4.5} {
        set boot [expr {4.5 + $vc}]
        set r1 [expr {2 * [resistor $fits $corner $temp [size l_r1_segment_um]]}]
        set r2 [expr {2 * [resistor $fits $corner $temp [size l_r2_segment_um]]}]
        set rhold [expr {2 * [resistor $fits $corner $temp [size l_hold_segment_um]]}]
        set rreference [expr {2 * [resistor $fits $corner $temp [size l_reference_segment_um]]}]
        set rbias [resistor $fits $corner $temp [size l_limiter_bias_resistor_um]]
        set units [expr {[size w_headroom_um] / [dict get $fits diode_w_um]}]

        # clamp, the reference chain and the follower sharing R2 with R1
        set reference 1e-6
        set clamp 4.0
        for {set i 0} {$i < 30} {incr i} {
            set diodes [expr {[size n_clamp] * [bss::fit::scaled_diode_v $fits $corner $temp $reference [size w_clamp_um] [size l_clamp_um]]}]
            set reference [expr {($boot - $diodes) / $rreference}]
            set follower [expr {max(($boot - $clamp) / $r2 - $clamp / $r1, 1e-6)}]
            set clamp [bss::fit::clamp_v $fits $::sizes $corner $temp $reference $follower]
        }

        # MI's gate is on Pn, so the tap is the clamp voltage
        set tap $clamp

        # settled gate, one drop of MH below BOOT
        set gate [expr {$vc - 0.6}]
        for {set i 0} {$i < 30} {incr i} {
            set hold [expr {$gate / $rhold}]
            set gate [expr {$vc - [bss::fit::scaled_diode_v $fits $corner $temp $hold [size w_headroom_um] [size l_headroom_um]]}]
        }

        # bias of the reference, the tap less the drive of MI over RB
        set bias [expr {($tap - 1.0) / $rbias}]
        for {set i 0} {$i < 30} {incr i} {
            set density [expr {$bias * 1e6 / [size w_limiter_bias_um] * [size l_limiter_bias_um] / $::fit_pfet_l}]
            set vsg [drive $fits $corner $temp $density]
            set bias [expr {($tap - $vsg) / $rbias}]
        }

        # shunt at no mismatch, at the gate drive of MR and the width ratio
        set shunt [expr {$bias * [size w_limiter_shunt_um] / [size w_limiter_reference_um]}]

        # plateau, where the shunt's rise in the mismatch meets MH's rise in its current
        set unit [expr {$hold / $units}]
        set decade [expr {[bss::fit::diode_v $fits $corner $temp [expr {10 * $unit}]] - [bss::fit::diode_v $fits $corner $temp $unit]}]
        set plateau [expr {$gate + $decade * log10($hold / $shunt)}]
        set load [expr {$shunt * pow(10, 0.16 / $decade)}]

        # stack against the whole driver current, shared by the fitted units of each diode
        set vsgmp [expr {$clamp - [bss::fit::diode_v $fits $corner $temp 1e-4]}]
        set driver [expr {[size w_driver_um] * [bss::fit::driver_ua_per_um $fits $corner $temp $vsgmp] * 1e-6}]
        set stack_units [expr {[size w_limiter_stack_um] / [dict get $fits diode_w_um]}]
        set stack [expr {3 * [bss::fit::diode_v $fits $corner $temp [expr {min($driver / $stack_units, 1e-4)}]]}]

        puts [format "%-4s %4d %3.1f | %5.3f %5.3f %5.3f %5.2f | %5.2e %5.3f %5.3f %5.3f %5.3f | %5.3f %5.3f %5.2f | %5.2f %5.3f" \
            $corner $temp $vc $clamp $tap $gate [expr {$hold * 1e6}] $rbias $vsg [expr {$bias * 1e6}] \
            [expr {$shunt * 1e6}] [expr {($bias + $shunt) * 1e6}] $decade $plateau [expr {$load * 1e6}] \
            [expr {$driver * 1e3}] $stack]
    }
}
