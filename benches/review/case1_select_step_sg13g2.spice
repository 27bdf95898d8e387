case 1 stand-in, sg13g2 mos_tt 27 C, select change from OUT0 (3.3 V) to OUT1 (1.2 V) with 1 uF holding COM
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vc=3.6 vcom0=3.3 vout1=1.2 vclamp=3.0

* rails
vout out1 0 {vout1}
ccom com 0 1u

* bootstrap rail
bboot boot 0 v = v(com) + vc

* incoming channel enable at 10 ns
venable enable 0 pulse(0 1 10n 1n 1n 1 2)
bpn pn 0 v = v(boot) - vclamp*v(enable)

* headroom diode and driver
* the headroom device body is tied to its source, as in an isolated well
xhead boot boot head head sg13_hv_nmos w=20u l=0.6u ng=1
xdriver g1 pn head head sg13_hv_pmos w=40u l=0.5u ng=2

* gate hold
rhold g1 s1 1meg

* switch pair of the incoming channel
xcomside com g1 s1 0 sg13_hv_nmos w=2000u l=0.6u ng=20
xoutside out1 g1 s1 0 sg13_hv_nmos w=2000u l=0.6u ng=20

.ic v(com)={vcom0}

.control
tran 2n 8u
let vgs_outside = v(g1) - min(v(s1), v(out1))
let vgs_comside = v(g1) - min(v(com), v(s1))
let vgs_worst = max(vgs_outside, vgs_comside)
meas tran vg_peak max v(g1)
meas tran vgs_outside_peak max vgs_outside
meas tran vgs_comside_peak max vgs_comside
meas tran t_over_start when vgs_worst=3.3 rise=1
meas tran t_over_end when vgs_worst=3.3 fall=1
let over_us = (t_over_end - t_over_start) * 1e6
print over_us
meas tran icom_peak max i(vout)
meas tran vcom_end find v(com) at=8u
meas tran vgs_outside_end find vgs_outside at=8u
.endc
.end
