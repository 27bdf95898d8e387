set kit(name) sky130
set kit(signoff_kit) sky130
set kit(grid_um) 0.005

set kit(nfet) sky130_fd_pr__nfet_g5v0d10v5
set kit(pfet) sky130_fd_pr__pfet_g5v0d10v5
set kit(resistor) sky130_fd_pr__res_xhigh_po
set kit(l_min_nfet_um) 0.5
set kit(finger_min_um) 20
set kit(finger_max_um) 1000

set kit(models) {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
set kit(corners) {tt ss ff sf fs}

# average current per um of width, or per cut, at a junction of 125 C
# The technology LEF of the kit gives these at a junction of 90 C only. They are
# carried to 125 C by Black's equation with an activation energy of 0.9 eV and a
# current exponent of 2, which multiplies each by 0.28.
set kit(current_derating) 0.28
set kit(current_ma_per_um,met1) [expr {2.8 * $kit(current_derating)}]
set kit(current_ma_per_um,met2) [expr {2.8 * $kit(current_derating)}]
set kit(current_ma_per_um,met3) [expr {6.8 * $kit(current_derating)}]
set kit(current_ma_per_um,met4) [expr {6.8 * $kit(current_derating)}]
set kit(current_ma_per_cut,via1) [expr {0.29 * $kit(current_derating)}]
set kit(current_ma_per_cut,via2) [expr {0.48 * $kit(current_derating)}]
set kit(current_ma_per_cut,via3) [expr {0.48 * $kit(current_derating)}]

# rule LU.2, the longest distance from n-diffusion to a p-tap
set kit(tap_distance_um) 15.0
set kit(diff_tap_space_um) 0.38

# via1 cut pitch and the metal border around a cut array
set kit(via1_pitch_um) 0.32
set kit(via1_border_um) 0.055
