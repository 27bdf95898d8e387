# safe-operating-area limits of the sg13g2 devices that the mux2 uses
#
# At every time point the source of an nfet is the lower of its channel
# terminals and the source of a pfet the higher. vgs limits the gate to that
# source in magnitude, vgd the gate to the other channel terminal in
# magnitude, vds the channel, and vbs_min and vbs_max the body against the
# source with its sign. l_min is the least length for which the gate limit
# is documented, and width_scale_um turns the cards' widths in metres to um.

# SG13G2 Process Specification, section 2.4. The document gives 3.3 V as the
# largest VGS. For VDS it gives only a breakdown voltage, so the table takes
# the device's voltage class of 3.3 V, and for the body the junction
# breakdown of 12 V. vgd is the project's extension of the documented VGS,
# because the HV devices are drawn symmetrical.
set soa(sg13_hv_nmos) {
    kind nfet
    terminals {d g s b}
    l_min 0.6
    width_scale_um 1e6
    vgs 3.3
    vgd 3.3
    vds 3.3
    vbs_min -12.0
    vbs_max 0
}

# SG13G2 Process Specification, section 2.5, with the same choices
set soa(sg13_hv_pmos) {
    kind pfet
    terminals {d g s b}
    l_min 0.5
    width_scale_um 1e6
    vgs 3.3
    vgd 3.3
    vds 3.3
    vbs_min 0
    vbs_max 12.0
}

# SG13G2 Process Specification, section 2.9, gives a largest current density
# of 0.6 mA per um (IMRHIGH, 11 years at 105 C) and no voltage limit. No probe
# of the current inside the kit's rhigh model is known yet, so a bench that
# meets an rhigh fails rather than skip its current.
set soa(rhigh) {
    kind resistor
    terminals {1 2 bn}
    current_ua_per_um 600
    width_scale_um 1e6
    current_probe {}
}
