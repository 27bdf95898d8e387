charge injection of mux2 into a 1 nF load as channel 0 turns off

* COM is held at the rail and BOOT rides VC above it. OUT0 is held only by
* its load, which the operating point charges to COM through the channel.
xdut com out0 out1 boot en 0 vdd 0 mux2
vcom com 0 {vrail}
vboot boot com {vc}
vout1 out1 0 {vrail}
vvdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 200n {vdd} 202n 0)
cload out0 0 1n

.control
tran 0.5n 1.2u
meas tran m_before find v(out0) at=190n
meas tran m_after find v(out0) at=1.2u
let qinj = abs(m_after - m_before) * 1e-9 * 1e12
let step = (m_after - m_before) * 1e3
echo "case: channel 0 turns off with EN, OUT0 moves by $&step mV on 1 nF"
echo "qinj_pc = $&qinj"
.endc
.end
