switch pair gate step on the extracted netlist, for the run-time budget
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../extracted/pair.spice
.temp 27

* BOOT at COM + VC with VC 5.5 V and a 4.5 V rail, COM loaded as in the tran bench
xdut com out s g vss pair
vvss vss 0 0
vout out 0 4.5
rload com 0 100
vgate g 0 pwl 0 0 10n 0 11n 10

.control
tran 0.1n 100n
meas tran vcom find v(com) at=100n
rusage all
.endc
.end
