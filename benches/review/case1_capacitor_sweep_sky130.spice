case 1 capacitor sweep, sky130 tt 27 C, select change from OUT0 (4.5 V) to OUT1 (1.8 V), COM capacitor from 1 nF to 1 uF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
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

* gate hold
rhold g1 s1 1meg

* switch pair of the incoming channel
xcomside com g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2200 l=0.5 nf=22
xoutside out1 g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2200 l=0.5 nf=22

.ic v(com)={vcom0}

.control
foreach ccom 1n 10n 100n 1u
  alter ccom $ccom
  echo "case ccom = $ccom"
  tran 1n 8u
  let vgs_outside = v(g1) - min(v(s1), v(out1))
  let vgs_comside = v(g1) - min(v(com), v(s1))
  let vgs_worst = max(vgs_outside, vgs_comside)
  meas tran vgs_worst_peak max vgs_worst
  meas tran t_over_start when vgs_worst=5.5 rise=1
  meas tran t_over_end when vgs_worst=5.5 fall=1
  meas tran icom_peak max i(vout)
  destroy all
end
.endc
.end
