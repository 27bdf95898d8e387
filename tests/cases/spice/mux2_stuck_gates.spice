** a mux2 whose switch gates never rise: each driver pfet has its gate at
** BOOT, so the tran bench cannot time a turn-on and must fail
.subckt mux2 COM OUT0 OUT1 BOOT EN SEL VDD VSS
XM1 COM G0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1
XM2 OUT0 G0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1
XM3 COM G1 S1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1
XM4 OUT1 G1 S1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1
XP0 G0 BOOT BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XP1 G1 BOOT BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XD0 G0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XD1 G1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
.ends
