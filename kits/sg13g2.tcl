set kit(name) sg13g2
set kit(signoff_kit) ihp-sg13g2
set kit(grid_um) 0.005

set kit(nfet) sg13_hv_nmos
set kit(pfet) sg13_hv_pmos
set kit(resistor) rhigh

# The documented gate limit of 3.3 V holds for nfets of 0.6 um and pfets of
# 0.5 um or longer (SG13G2 Process Specification, sections 2.4 and 2.5).
set kit(l_min_nfet_um) 0.6
set kit(l_min_pfet_um) 0.5
set kit(finger_min_um) 20
set kit(finger_max_um) 1000
set kit(length_suffix) u
set kit(fingers_word) ng

# models as signoff loads them, one section of each corner library
set kit(model_style) sections
set kit(model_folder) {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
set kit(model_sections) {{cornerMOShv.lib mos_@process} {cornerRES.lib res_@res}}
set kit(spiceinit) {
    {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'}
    {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'}
    {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'}
    {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'}
    {set ng_nomodcheck}
}

# corners and their resistor corners, as in the locked specification
set kit(corners) {tt ss ff sf fs}
set kit(res,tt) typ
set kit(res,ss) wcs
set kit(res,ff) bcs
set kit(res,sf) wcs
set kit(res,fs) bcs

# operating ranges of the statement of work
set kit(vc_v) {3.0 3.6}
set kit(rail_v) {1.2 3.3}
set kit(vdd_v) {3.0 3.3}
set kit(boot_max_v) 6.9
set kit(temp_c) {-40 27 125}
set kit(vsg_row_v) 3.6
set kit(vsg_soa_v) 3.3

# fit sweeps
set kit(fit_width_um) 20
set kit(ron_vgs_step_v) 0.15
set kit(ron_source_step_v) 0.3
set kit(charge_step_v) 0.3
set kit(driver_vsg_v) {1.0 3.6}
set kit(driver_vsg_step_v) 0.2
set kit(diode_w_um) 5
set kit(diode_l_um) 0.6
set kit(diode_body) substrate
set kit(diode_source_v) {0 1.5 3.0 4.5 6.0}
set kit(diode_current_a) {1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4}
set kit(leakage_step_v) 0.3

# rule Rhi.a sets 0.5 um as the least rhigh width and no greatest, so the
# fit takes the widths that the sizing may choose
set kit(resistor_width_um) {0.5 1 2 4}
set kit(resistor_length_um) {10 50}
