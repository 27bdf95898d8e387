# a size file as the sizing writes it
set size(w_switch_um) 2200
set size(l_switch_um) 0.5

set size(fingers_switch) 22
