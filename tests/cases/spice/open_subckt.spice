** a subcircuit with no .ends
.subckt top a vss
xm1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1
