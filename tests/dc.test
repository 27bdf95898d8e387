source [file join [file dirname [info script]] common.tcl]

# The dc bench on the mux2 schematic at ss, 125 C, VC 4.5 V and a 4.5 V rail,
# each kind of figure against a hand calculation from the committed fits
# (the note SKY130 channel and mux2, section Hand calculation). One ngspice
# run of about 15 s.

set netlist [file join $::bss::root build sky130 netlist mux2.spice]

proc dc_figures {netlist} {
    if {![file readable $netlist]} {
        error "the netlist $netlist is missing; run make netlists first"
    }
    lassign [run_command dc.tcl dc ss 125 "vdd=3.0 vc=4.5 vrail=4.5" $netlist] status text
    if {$status != 0} {
        error "the dc bench failed: $text"
    }
    set figures [dict create]
    foreach {all case name value} [regexp -all -inline -line {^case: (.*)\n(\w+) = (\S+)$} $text] {
        dict set figures $case [list $name $value]
    }
    return $figures
}

set figures [dc_figures $netlist]
set fits [bss::fit::load [file join $::bss::root fits sky130.tcl] sky130]
set sizes [bss::sizes::read sky130]

proc figure {case} {
    set found [dict filter $::figures key "$case*"]
    if {[dict size $found] != 1} {
        error "the dc bench printed [dict size $found] figures for the case '$case'"
    }
    return [lindex [dict values $found] 0 1]
}

proc size {name} {
    return [dict get $::sizes $name]
}

# a resistor of the driver, from its segments
proc divider_ohm {corner temp length} {
    expr {2 * [bss::fit::resistor_ohm $::fits $corner $temp [size w_resistor_um] $length]}
}

# The gate settles one headroom drop below BOOT, and the drop is the voltage
# of the headroom device, diode-connected, at the gate hold current.
proc headroom_drop {corner temp vc} {
    set hold [divider_ohm $corner $temp [size l_hold_segment_um]]
    set drop 0.6
    for {set step 0} {$step < 20} {incr step} {
        set drop [bss::fit::scaled_diode_v $::fits $corner $temp [expr {($vc - $drop) / $hold}] \
            [size w_headroom_um] [size l_headroom_um]]
    }
    return $drop
}

test dc-ron-hand {pair on-resistance at ss, 125 C within 10 % of twice Ron*W over W at the gate that the headroom drop leaves} -body {
    set vgs [expr {4.5 - [headroom_drop ss 125 4.5]}]
    set hand [expr {2 * [bss::fit::ron_ohm_um $fits ss 125 $vgs 4.5] / [size w_switch_um]}]
    set ratio [expr {[figure "channel 0, 50 mA from COM to OUT0"] / $hand}]
    expr {abs($ratio - 1) <= 0.10 ? "agree" : "ratio $ratio"}
} -result agree

# BOOT feeds R2 through R1 and the follower, the gate hold through the
# headroom device and the driver pfet, the reference chain of both channels,
# and the limiter of the on channel. The limiter's bias flows through RB and
# MI, whose drive is taken as the 1.0 V at which the driver fit starts,
# although at its density of under 1 uA per um it is a little less. The shunt
# mirrors the bias at the width ratio of MS to MR and draws it from the gate.
test dc-iboot-hand {BOOT current at ss, 125 C within 15 % of the divider, gate hold, reference and limiter currents} -body {
    set r2 [divider_ohm ss 125 [size l_r2_segment_um]]
    set hold [divider_ohm ss 125 [size l_hold_segment_um]]
    set bias_ohm [bss::fit::resistor_ohm $fits ss 125 [size w_resistor_um] [size l_limiter_bias_resistor_um]]
    set boot 9.0
    set settled [settled_clamp $fits $sizes ss 125 $boot]
    set clamp [dict get $settled clamp]
    set reference [dict get $settled reference]

    set divider [expr {($boot - $clamp) / $r2}]
    set gate [expr {(4.5 - [headroom_drop ss 125 4.5]) / $hold}]
    set bias [expr {($clamp - 1.0) / $bias_ohm}]
    set limiter [expr {$bias * (1.0 + double([size w_limiter_shunt_um]) / [size w_limiter_reference_um])}]
    set hand [expr {($divider + $gate + 2 * $reference + $limiter) * 1e6}]
    set ratio [expr {[figure "channel 0 on, COM and outputs at the rail"] / $hand}]
    expr {abs($ratio - 1) <= 0.15 ? "agree" : "ratio $ratio to $hand uA"}
} -result agree

# The off output's device holds the rail with its gate at its shared source,
# so one device's fitted leakage at VGS 0 and the full rail is an upper bound.
# The shared source sits above VSS, and the body effect that this gives cuts
# the current below the bound, but not by more than the lower limit here.
test dc-ioff-hand {off current with VDD absent, COM at 0 V and OUT0 at 4.5 V lies between 0.4 and 1 times one device's fitted leakage} -body {
    set bound [expr {[bss::fit::leakage_na_per_um $fits ss 125 4.5] * [size w_switch_um] * 1e-3}]
    set ratio [expr {[figure "VDD at 0 V, COM at 0 V, off output at the highest rail, current into OUT0"] / $bound}]
    expr {$ratio >= 0.4 && $ratio <= 1.0 ? "agree" : "ratio $ratio"}
} -result agree

test dc-figure-count {the bench prints 4 on-resistances, 2 BOOT currents and 24 off currents} -body {
    set counts [dict create]
    dict for {case entry} $figures {
        dict incr counts [lindex $entry 0]
    }
    list [dict get $counts ron_ohm] [dict get $counts iboot_ua] [dict get $counts ioff_ua]
} -result {4 2 24}

file delete -force [file join [temporaryDirectory] dc]
cleanupTests
