devcheck_ss_125: pair gate charge, SKY130 ss 125 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125

* driver pfet at vsg 4.5 V, vds 5 V
vs s 0 10
vg g 0 5.5
vd d 0 5
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2

* pair gate charge, source and drain at 4.5 V, gate 0 to 9.2 V
vo o 0 4.5
vgate gg 0 pwl(0 0 100n 9.2)
xa o gg o 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
xb o gg o 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100

.control
op
print -i(vd)
tran 0.1n 100n
meas tran qg integ i(vgate) from=0 to=100n
let vq = -integ(i(vgate))
meas tran q90 find vq at=92n
.endc
.end
