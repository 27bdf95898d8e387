** a netlist with an ideal element, which a bench refuses
.subckt top a vss
xm1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 m=1
e1 a vss a vss 2.0
.ends
