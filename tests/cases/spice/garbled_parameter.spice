** a netlist whose device card has a parameter without a value
.subckt top a vss
xm1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W= nf=1
.ends
