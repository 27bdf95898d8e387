limiter bench of mux2: the gate limiter's characteristic against the rail mismatch

* Channel 0 is on and OUT0 is held at the rail, while COM is raised above
* OUT0 at 50 mV/us, slowly enough for the limiter to follow, with BOOT VC
* above COM. The pair then carries the current that the mismatch drives
* through it, as it does while a capacitor on COM discharges into OUT0.
* Every source rises from 0 V in the first microsecond and the transient
* starts with uic, as in the dc bench. The mismatch is 0 V at 5 us and
* 0.16 V, the drop of the pair at 50 mA and the ron of ff at 125 C, at 8.2 us.

xdut com out0 out1 boot en sel vdd 0 mux2
vboot boot com pwl(0 0 1u {vc})
vcom com 0 pwl(0 0 1u {vrail} 5u {vrail} 55u {vrail + 2.5})
vout0 out0 0 pwl(0 0 1u {vrail})
vout1 out1 0 pwl(0 0 1u {vrail})
vvdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
vsel sel 0 0

.option method=gear

.control
tran 10n 55u 0 20n uic
let gate = v(xdut.g0) - v(out0)

* the highest gate over the sweep
meas tran gate_peak max gate from=5u to=55u
let level = gate_peak - 1m
meas tran peak_at when gate=$&level rise=1 from=5u to=55u
let mismatch = (peak_at - 5u) * 0.05e6
echo "case: gate 0 against OUT0, peak over a mismatch of 0 to 2.5 V, at a mismatch of $&mismatch V"
echo "limiter_gate_v = $&gate_peak"

* what the limiter takes at the drop of 50 mA
meas tran gate_settled find gate at=5u
meas tran gate_load find gate at=8.2u
meas tran boot_settled find i(vboot) at=5u
meas tran boot_load find i(vboot) at=8.2u
let drop = gate_settled + 0.16 - gate_load
let extra = (boot_settled - boot_load) * 1e6
echo "case: mismatch of 0.16 V, how far the limiter lowers gate 0 below its settled level plus the mismatch"
echo "limiter_drop_v = $&drop"
echo "case: mismatch of 0.16 V, BOOT current above that at no mismatch"
echo "limiter_load_ua = $&extra"
.endc
.end
