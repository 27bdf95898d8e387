set kit(name) sg13g2
set kit(grid_um) 0.005
set kit(nfet) sg13_hv_nmos
