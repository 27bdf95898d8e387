set soa(sky130_fd_pr__diode_pw2nd_05v5) {
    kind diode
    terminals {a k}
    v 5.5
}
