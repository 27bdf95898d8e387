# set from the switch pair note, section Hand calculation, until bieswitchsizer size writes this file
set size(w_switch_um) 2200
set size(l_switch_um) 0.5
set size(fingers_switch) 22
