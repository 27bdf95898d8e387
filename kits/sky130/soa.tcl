# safe-operating-area limits of the sky130 devices that the mux2 uses
#
# At every time point the source of an nfet is the lower of its channel
# terminals and the source of a pfet the higher. vgs limits the gate to that
# source in magnitude, vgd the gate to the other channel terminal in
# magnitude, vds the channel, and vbs_min and vbs_max the body against the
# source with its sign.

# SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET.
# vgd is the documented VDS range at VGS 0 V, since a gate that stands at its
# source holds that range from its drain.
set soa(sky130_fd_pr__nfet_g5v0d10v5) {
    kind nfet
    terminals {d g s b}
    vgs 5.5
    vgd 11.0
    vds 11.0
    vbs_min -5.5
    vbs_max 0
}

# the same document, 5.0V/10.5V PMOS FET
set soa(sky130_fd_pr__pfet_g5v0d10v5) {
    kind pfet
    terminals {d g s b}
    vgs 5.5
    vgd 11.0
    vds 11.0
    vbs_min 0
    vbs_max 5.5
}

# The same document, P- poly precision resistors. The current is read from
# the head resistor rend1 inside the kit's subcircuit.
set soa(sky130_fd_pr__res_xhigh_po) {
    kind resistor
    terminals {r0 r1 sub}
    v 5.0
    current_ua_per_um 500
    current_probe {@r.%s.rend1[i]}
}

# No document on this machine gives a voltage limit for the MiM capacitor.
# The table takes 5.0 V, the most that a res_xhigh_po segment may hold. The
# first capacitors bridged such segments, and every capacitor drawn since is
# held to the same figure.
set soa(sky130_fd_pr__cap_mim_m3_1) {
    kind capacitor
    terminals {c0 c1}
    v 5.0
}
