case 4 transient stand-in, sg13g2 mos_tt 27 C, off pfet stack whose middle gate is switched from 3.4 V to BOOT, bottom gate at 1.2 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vboot=6.9 wstack=40u

* pfet stack from BOOT to Gn at 0 V, off-state bias, then the middle gate goes to BOOT at 10 ns
vboot boot 0 {vboot}
vmiddle middlegate 0 pwl(0 3.4 10n 3.4 11n 6.9)
vbottom bottomgate 0 1.2
xtop p1 boot boot boot sg13_hv_pmos w={wstack} l=0.5u ng=2
xmiddle p2 middlegate p1 boot sg13_hv_pmos w={wstack} l=0.5u ng=2
xbottom 0 bottomgate p2 boot sg13_hv_pmos w={wstack} l=0.5u ng=2

.control
tran 0.1n 10u

* plan rule: a pfet's source is its higher channel terminal
let middle_vgs = abs(v(middlegate) - max(v(p1), v(p2)))
let middle_vds = abs(v(p1) - v(p2))
let middle_vgd = abs(v(middlegate) - min(v(p1), v(p2)))
let bottom_vds = abs(v(p2))
let top_vds = abs(6.9 - v(p1))
let plan_worst = max(max(middle_vgs, middle_vds), max(bottom_vds, top_vds))
let gate_drain_worst = max(plan_worst, middle_vgd)
meas tran p1_start find v(p1) at=9n
meas tran p2_start find v(p2) at=9n
meas tran plan_peak max plan_worst
meas tran gate_drain_peak max gate_drain_worst
meas tran plan_peak_1us max plan_worst from=0 to=1u
meas tran gate_drain_peak_1us max gate_drain_worst from=0 to=1u
meas tran t_gate_drain_over when gate_drain_worst=3.3 rise=1
meas tran p1_end find v(p1) at=10u
meas tran p2_end find v(p2) at=10u
.endc
.end
