** a mux2 with a device that the sky130 table does not know
.subckt mux2 COM OUT0 OUT1 BOOT EN SEL VDD VSS
XD1 COM VSS sky130_fd_pr__diode_pw2nd_05v5 area=1e-12
.ends
