# ci budget under the plan's cost model
proc config_seconds {dc tran newbench} {
    expr {160 * $dc + 5 * $dc + 240 * $tran + 40 * $newbench}
}

proc total_wall {mux2_tran mux4_tran {label ""}} {
    set load 8.0
    set mux2_dc 10.0
    set mux4_dc 12.0
    set sky130 [expr {[config_seconds $mux2_dc $mux2_tran 12.0] + [config_seconds $mux4_dc $mux4_tran 16.0]}]
    set core_minutes [expr {$sky130 / 60.0 * (1.0 + 90.0 / 130.0) + 30.0}]
    set wall [expr {$core_minutes / 8.0 * 1.12}]
    puts [format "%-58s core %6.1f min  wall %5.1f min" $label $core_minutes $wall]
}

# the change's own case
total_wall 12.0 16.0 "change: mux2 tran 12 s, mux4 16 s, new benches"

# sequence lengths in ns
set prefix 150.0
set suffix 70.0
set window 200.0
set mux2_length_now 400.0
set mux2_length [expr {$prefix + 2 * $window + $suffix}]
set mux4_length [expr {$prefix + 4 * $window + $suffix}]
set mux2_simulation [expr {4.0 * $mux2_length / $mux2_length_now}]
set mux4_simulation [expr {2 * 4.0 * $mux4_length / $mux2_length_now}]
puts [format "mux2 sequence %.0f ns, mux4 sequence %.0f ns" $mux2_length $mux4_length]
total_wall [expr {8.0 + $mux2_simulation}] [expr {8.0 + $mux4_simulation}] \
    [format "disjoint qboot windows: mux2 %.1f s, mux4 %.1f s" [expr {8.0 + $mux2_simulation}] [expr {8.0 + $mux4_simulation}]]

# mux4 gray cycle only, mux2 as the change
set mux4_gray [expr {2 * 4.0 * ($mux2_length_now + 2 * 100.0) / $mux2_length_now}]
total_wall 12.0 [expr {8.0 + $mux4_gray}] [format "mux4 with two more select edges: mux4 %.1f s" [expr {8.0 + $mux4_gray}]]
