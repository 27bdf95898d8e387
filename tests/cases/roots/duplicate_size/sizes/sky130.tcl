set size(w_switch_um) 2200
set size(w_switch_um) 1100
