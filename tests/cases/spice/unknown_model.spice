** a netlist with a device that the table does not know
.subckt top a vss
xd1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1e-12
.ends
