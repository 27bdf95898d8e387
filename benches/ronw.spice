switch device on-resistance per um of width for the pair hand calculation
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125

* 100 um device, source at the highest rail, 50 mV across it, body at VSS
.param vrail=4.5
vsource s 0 {vrail}
vdrain d s 0.05
vgate g s 4.5
xm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5

.control
op
let ronw = 0.05 / (-i(vdrain)) * 100
echo "ronw_vgs_4p5 = $&ronw"
alter vgate dc = 3.7
op
let ronw = 0.05 / (-i(vdrain)) * 100
echo "ronw_vgs_3p7 = $&ronw"
.endc
.end
