case 2 stand-in, sky130 tt 27 C, driver turn-off through R1 alone against the gate pull-down, BOOT 10 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vboot=10 vrail=4.5 vdd=3.3 r1=143k r2=157k cpn=0.3p
.param wdriver=40 wpulldown=100
.param ton=10n toff=400n tpulldown=400n

* supplies and held channel terminals
vboot boot 0 {vboot}
vdd vdd 0 {vdd}
vcom com 0 {vrail}
vout out 0 {vrail}

* channel controls on VDD
venable enable 0 pulse(0 {vdd} {ton} 1n 1n {toff-ton} 2)
vpulldown pulldown 0 pulse(0 {vdd} {tpulldown} 1n 1n 1 2)

* divider and enable device
r1 boot pn {r1}
cpn pn 0 {cpn}
r2 pn bottom {r2}
xenable bottom enable 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1

* headroom diode and driver
* the zero-volt source measures the driver's drain current
xhead boot boot head head sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2
xdriver drain pn head head sky130_fd_pr__pfet_g5v0d10v5 w={wdriver} l=0.5 nf=2
vdrain drain g1 0

* gate pull-down and gate hold
xpulldown g1 pulldown 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wpulldown} l=0.5 nf=5
rhold g1 s1 1meg

* switch pair as the gate load, channel terminals held
xcomside com g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2200 l=0.5 nf=22
xoutside out g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2200 l=0.5 nf=22

.control
tran 0.05n 700n
let vsg = v(head) - v(pn)
meas tran vsg_on find vsg at=390n
meas tran idriver_on_peak max i(vdrain) from=0n to=390n
meas tran qboot_on integ i(vboot) from=0n to=390n
meas tran vg_on find v(g1) at=390n
meas tran t90_on when v(g1)=7.6 rise=1
meas tran idriver_off_peak max i(vdrain) from=400n to=700n
meas tran t_gate_10 trig at=400n targ v(g1) val=1.0 fall=1
meas tran t_driver_off trig at=400n targ vsg val=1.0 fall=1
meas tran qdriver_off integ i(vdrain) from=400n to=700n
meas tran qboot_off integ i(vboot) from=400n to=700n
let qloss_100p_v = -qboot_off / 100e-12
print qloss_100p_v
.endc
.end
