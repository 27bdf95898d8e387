set kit(name) sky130
set kit(grid_um [expr {0.005}
