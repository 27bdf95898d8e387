** a two-level netlist in the form xschem writes
.subckt top a b c vss
x1 a mid vss cell
x2 mid b
+ vss cell
xr c mid vss sky130_fd_pr__res_xhigh_po W=0.35 L=20 mult=1 m=1
.ends

* one cell with an internal net and a parasitic resistor
.subckt cell in out vss
xm1 out in inner vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 m=1
rpar inner vss 2.5
.ends
