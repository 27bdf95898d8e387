** a mux2 whose device card has a parameter without a value
.subckt mux2 COM OUT0 OUT1 BOOT EN SEL VDD VSS
XM1 COM G0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W= nf=1
.ends
