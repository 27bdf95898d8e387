set soa(sky130_fd_pr__nfet_g5v0d10v5) {
    kind nfet
    terminals {d g s b}
    vgs 5.5
    vgd 11.0
    vds 11,0
    vbs_min -5.5
    vbs_max 0
}
