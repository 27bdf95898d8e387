set kit(name) sky130
set kit(grid_um) 0.005
set kit(nfet) sky130_fd_pr__nfet_g5v0d10v5
