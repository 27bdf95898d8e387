# one value mistyped
set size(w_switch_um) 2200
set size(l_switch_um) O.5
set size(fingers_switch) 22
