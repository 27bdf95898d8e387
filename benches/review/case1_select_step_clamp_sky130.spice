case 1 fix stand-in, sky130 tt 27 C, gate clamped to the lower of COM and OUT1, select change from OUT0 (4.5 V) to OUT1 (1.8 V) with 1 uF holding COM
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param wclamp=100 nfclamp=5
.param vc=5.5 vcom0=4.5 vout1=1.8 vclamp=4.5

* rails
vout out1 0 {vout1}
ccom com 0 1u

* bootstrap rail
* the off-chip bootstrap capacitor sits between COM and BOOT, so BOOT follows COM
bboot boot 0 v = v(com) + vc

* incoming channel enable at 10 ns
venable enable 0 pulse(0 1 10n 1n 1n 1 2)
bpn pn 0 v = v(boot) - vclamp*v(enable)

* headroom diode and driver
* the headroom device body is tied to its source, as in an isolated well
xhead boot boot head head sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1
xdriver g1 pn head head sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1

* gate clamp to each channel terminal
* a stack of six diode-connected devices, bodies at their own sources, from G1 to OUT1 and from G1 to COM
.subckt clamp6 top bottom
x1 top top n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=wclamp l=0.5 nf=nfclamp
x2 n1 n1 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=wclamp l=0.5 nf=nfclamp
x3 n2 n2 n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=wclamp l=0.5 nf=nfclamp
x4 n3 n3 n4 n4 sky130_fd_pr__nfet_g5v0d10v5 w=wclamp l=0.5 nf=nfclamp
x5 n4 n4 n5 n5 sky130_fd_pr__nfet_g5v0d10v5 w=wclamp l=0.5 nf=nfclamp
x6 n5 n5 bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=wclamp l=0.5 nf=nfclamp
.ends
xclampout g1 out1 clamp6
xclampcom g1 com clamp6

* gate hold
rhold g1 s1 1meg

* switch pair of the incoming channel
xcomside com g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2200 l=0.5 nf=22
xoutside out1 g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2200 l=0.5 nf=22

.ic v(com)={vcom0}

.control
tran 2n 8u
let vgs_outside = v(g1) - min(v(s1), v(out1))
let vgs_comside = v(g1) - min(v(com), v(s1))
let vgs_worst = max(vgs_outside, vgs_comside)
meas tran vg_peak max v(g1)
meas tran vgs_outside_peak max vgs_outside
meas tran vgs_comside_peak max vgs_comside
meas tran t_over_start when vgs_worst=5.5 rise=1
meas tran t_over_end when vgs_worst=5.5 fall=1
let over_us = (t_over_end - t_over_start) * 1e6
print over_us
meas tran icom_peak max i(vout)
meas tran vcom_end find v(com) at=8u
meas tran vgs_outside_end find vgs_outside at=8u
meas tran t_com_27 when v(com)=2.7 fall=1
meas tran idriver_peak min i(bboot)
meas tran iclamp_end find i(bboot) at=8u
.endc
.end
