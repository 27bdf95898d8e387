# ci budget of the four mux configurations, from the plan's run counts and run times

set runs(dc) [expr {40 + 80 + 40}]
set runs(tran) [expr {40 + 120 + 80}]
set runs(qinj) 5
set model_load 8.0
set other_core_minutes 30.0
set packing [expr {35.0 / (250.0 / 8)}]
set sg13g2_ratio [expr {90.0 / 130.0}]
set cores 8

proc sky130_minutes {dc tran} {
    global runs
    expr {($runs(dc) * $dc + $runs(tran) * $tran + $runs(qinj) * $dc) / 60.0}
}

proc total {tran_mux2 doubling} {
    global model_load other_core_minutes sg13g2_ratio
    set mux2 [sky130_minutes 10.0 $tran_mux2]
    if {$doubling eq "all"} {
        set mux4 [expr {2 * $mux2}]
    } else {
        set dc4 [expr {$model_load + 2 * (10.0 - $model_load)}]
        set tran4 [expr {$model_load + 2 * ($tran_mux2 - $model_load)}]
        set mux4 [sky130_minutes $dc4 $tran4]
    }
    set sky130 [expr {$mux2 + $mux4}]
    list $mux2 $mux4 [expr {$other_core_minutes + $sky130 * (1 + $sg13g2_ratio)}]
}

proc wall {core_minutes} {
    global cores packing
    expr {$core_minutes / $cores * $packing}
}

puts "runs per configuration: dc $runs(dc) tran $runs(tran) qinj $runs(qinj)"
puts [format "plan mux2 only: sky130 %.1f core-min" [sky130_minutes 10.0 25.0]]
puts [format "packing factor %.3f" $packing]
foreach {tran doubling} {25 all 25 load 17.2 load 13 load 12 load} {
    lassign [total $tran $doubling] mux2 mux4 all
    puts [format "tran %5.1f s, mux4 by %-4s: sky130 mux2 %.0f, mux4 %.0f core-min, all %.0f core-min, %.0f min on %d cores, %.0f min on 2 cores" \
        $tran $doubling $mux2 $mux4 $all [wall $all] $cores [expr {$all / 2 * $packing}]]
}

# the rail step and unpowered benches, 20 runs each per configuration, each costed as one tran run
set extra_runs 40
foreach tran {13 12} {
    set tran4 [expr {$model_load + 2 * ($tran - $model_load)}]
    set extra [expr {$extra_runs * ($tran + $tran4) / 60.0 * (1 + $sg13g2_ratio)}]
    lassign [total $tran load] mux2 mux4 all
    set all [expr {$all + $extra}]
    puts [format "tran %4.1f s with the two new benches: +%.0f core-min, all %.0f core-min, %.0f min on %d cores" $tran $extra $all [wall $all] $cores]
}
