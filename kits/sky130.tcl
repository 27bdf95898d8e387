set kit(name) sky130
set kit(signoff_kit) sky130
set kit(grid_um) 0.005

set kit(nfet) sky130_fd_pr__nfet_g5v0d10v5
set kit(pfet) sky130_fd_pr__pfet_g5v0d10v5
set kit(resistor) sky130_fd_pr__res_xhigh_po
set kit(l_min_nfet_um) 0.5
set kit(finger_min_um) 20
set kit(finger_max_um) 1000

set kit(l_min_pfet_um) 0.5
set kit(length_suffix) ""
set kit(fingers_word) nf

# models as signoff loads them, the combined library's process section with
# its resistor and capacitor files swapped for the corner's
set kit(model_style) combined
set kit(model_file) {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
set kit(spiceinit) {{set ng_nomodcheck} {set ngbehavior=hsa}}

# corners and their resistor corners, as in the locked specification
set kit(corners) {tt ss ff sf fs}
set kit(res,tt) typ
set kit(res,ss) high
set kit(res,ff) low
set kit(res,sf) high
set kit(res,fs) low

# operating ranges of the statement of work
set kit(vc_v) {4.5 5.5}
set kit(rail_v) {1.8 4.5}
set kit(vdd_v) {3.0 3.6}
set kit(boot_max_v) 10.0
set kit(temp_c) {-40 27 125}
set kit(vsg_row_v) 5.0
set kit(vsg_soa_v) 5.5

# fit sweeps
set kit(fit_width_um) 20
set kit(ron_vgs_step_v) 0.25
set kit(ron_source_step_v) 0.5
set kit(charge_step_v) 0.5
set kit(driver_vsg_v) {1.0 5.5}
set kit(driver_vsg_step_v) 0.25
set kit(diode_w_um) 5
set kit(diode_l_um) 1
set kit(diode_body) source
set kit(diode_source_v) {0}
set kit(diode_current_a) {1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4}
set kit(leakage_step_v) 0.5

# res_xhigh_po comes in these drawn widths only
set kit(resistor_width_um) {0.35 0.69 1.41 2.85 5.73}
set kit(resistor_length_um) {10 50}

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
