dc bench of mux2: on-resistance, off current and BOOT current

* Each case is its own copy of mux2, settled by one transient from uic with
* every node at 0 V, which is the true state as the supplies come up. Every
* source rises as an exponential of 150 ns, which sets no breakpoint. The
* step has no ceiling, so it grows to milliseconds once the copies have
* settled, and the figures read at 10 ms hold no charging current of the
* solver's last steps. Each figure is read a second time at 5 ms, and
* benches/dc.tcl refuses a figure that still moved between the readings.
*
* The copies keep the names and the order of the earlier bench, because
* each mismatch sample draws its numbers for the devices in the order in
* which the copies are expanded.
*
* Operating points are not used: the body of res_xhigh_po has a negative
* resistance far outside its range, and the operating point of all the
* copies took more Newton iterations than the whole transient.

* on-resistance, 50 mA forced from 2 us
.subckt roncase vsel=0 direction=1
xdut com out0 out1 boot en sel vdd 0 mux2
vboot boot com exp(0 {vc} 0 150n 1 1)
vout0 out0 0 exp(0 {vrail} 0 150n 1 1)
vout1 out1 0 exp(0 {vrail} 0 150n 1 1)
ven en 0 exp(0 {vdd} 0 150n 1 1)
vsel sel 0 exp(0 {vsel} 0 150n 1 1)
vvdd vdd 0 exp(0 {vdd} 0 150n 1 1)
iforce 0 com pwl(0 0 2u 0 3u {0.05 * direction})
.ends

* one held state
.subckt heldcase vcom=0 vout0=0 vout1=0 vsel=0 ven=0 vsupply=0
xdut com out0 out1 boot en sel vdd 0 mux2
vcom com 0 exp(0 {vcom} 0 150n 1 1)
vboot boot com exp(0 {vc} 0 150n 1 1)
vout0 out0 0 exp(0 {vout0} 0 150n 1 1)
vout1 out1 0 exp(0 {vout1} 0 150n 1 1)
ven en 0 exp(0 {ven} 0 150n 1 1)
vsel sel 0 exp(0 {vsel} 0 150n 1 1)
vvdd vdd 0 exp(0 {vsupply} 0 150n 1 1)
.ends

* on-resistance, each channel and direction
xron0f roncase vsel=0 direction=1
xron0r roncase vsel=0 direction=-1
xron1f roncase vsel={vdd} direction=1
xron1r roncase vsel={vdd} direction=-1

* BOOT current, one channel on, COM and both outputs at the rail
xboot0 heldcase vcom={vrail} vout0={vrail} vout1={vrail} vsel=0 ven={vdd} vsupply={vdd}
xboot1 heldcase vcom={vrail} vout0={vrail} vout1={vrail} vsel={vdd} ven={vdd} vsupply={vdd}

* Off current for every pairing of COM at 0 V or the highest rail with the
* off output at the lowest or the highest rail (rail_low and rail_high come
* from the rails include of the configuration). In each pairing: channel 1
* off while channel 0 is on, channel 0 off while channel 1 is on, both off,
* and both off with VDD at 0 V. With both channels off in the same state,
* each draws the same current from COM, so the current into COM due to one
* channel is half of what the COM source delivers.
xa1 heldcase vcom=0 vout0=0 vout1={rail_low} vsel=0 ven={vdd} vsupply={vdd}
xa0 heldcase vcom=0 vout0={rail_low} vout1=0 vsel={vdd} ven={vdd} vsupply={vdd}
xab heldcase vcom=0 vout0={rail_low} vout1={rail_low} vsel=0 ven=0 vsupply={vdd}
xau heldcase vcom=0 vout0={rail_low} vout1={rail_low} vsel=0 ven=0 vsupply=0
xb1 heldcase vcom=0 vout0=0 vout1={rail_high} vsel=0 ven={vdd} vsupply={vdd}
xb0 heldcase vcom=0 vout0={rail_high} vout1=0 vsel={vdd} ven={vdd} vsupply={vdd}
xbb heldcase vcom=0 vout0={rail_high} vout1={rail_high} vsel=0 ven=0 vsupply={vdd}
xbu heldcase vcom=0 vout0={rail_high} vout1={rail_high} vsel=0 ven=0 vsupply=0
xc1 heldcase vcom={rail_high} vout0={rail_high} vout1={rail_low} vsel=0 ven={vdd} vsupply={vdd}
xc0 heldcase vcom={rail_high} vout0={rail_low} vout1={rail_high} vsel={vdd} ven={vdd} vsupply={vdd}
xcb heldcase vcom={rail_high} vout0={rail_low} vout1={rail_low} vsel=0 ven=0 vsupply={vdd}
xcu heldcase vcom={rail_high} vout0={rail_low} vout1={rail_low} vsel=0 ven=0 vsupply=0
xd1 heldcase vcom={rail_high} vout0={rail_high} vout1={rail_high} vsel=0 ven={vdd} vsupply={vdd}
xd0 heldcase vcom={rail_high} vout0={rail_high} vout1={rail_high} vsel={vdd} ven={vdd} vsupply={vdd}
xdb heldcase vcom={rail_high} vout0={rail_high} vout1={rail_high} vsel=0 ven=0 vsupply={vdd}
xdu heldcase vcom={rail_high} vout0={rail_high} vout1={rail_high} vsel=0 ven=0 vsupply=0

* The plain trapezoidal rule rang in one copy at fs, -40 C, VC 5.5 V and a
* 1.8 V rail, whose COM floats until its channel conducts, and settled with
* COM at -0.83 V and the channel off. Damping the rule removes that state.
* A truncation tolerance of 20, against 7 by default, took 37 to 41 % fewer
* iterations at tt, 125 C and sf, -40 C in a trial version of this deck and
* moved no current by more than 0.1 nA.
.option method=trap xmu=0.45 trtol=20

.control
tran 100n 10m 0 10m uic

* on-resistance
meas tran m_com find v(xron0f.com) at=10m
meas tran m_out find v(xron0f.out0) at=10m
meas tran m_com_early find v(xron0f.com) at=5m
meas tran m_out_early find v(xron0f.out0) at=5m
let value = (m_com - m_out) / 0.05
let early = (m_com_early - m_out_early) / 0.05
echo "case: channel 0, 50 mA from COM to OUT0"
echo "ron_ohm = $&value"
echo "earlier: $&early"
meas tran m_com find v(xron0r.com) at=10m
meas tran m_out find v(xron0r.out0) at=10m
meas tran m_com_early find v(xron0r.com) at=5m
meas tran m_out_early find v(xron0r.out0) at=5m
let value = (m_out - m_com) / 0.05
let early = (m_out_early - m_com_early) / 0.05
echo "case: channel 0, 50 mA from OUT0 to COM"
echo "ron_ohm = $&value"
echo "earlier: $&early"
meas tran m_com find v(xron1f.com) at=10m
meas tran m_out find v(xron1f.out1) at=10m
meas tran m_com_early find v(xron1f.com) at=5m
meas tran m_out_early find v(xron1f.out1) at=5m
let value = (m_com - m_out) / 0.05
let early = (m_com_early - m_out_early) / 0.05
echo "case: channel 1, 50 mA from COM to OUT1"
echo "ron_ohm = $&value"
echo "earlier: $&early"
meas tran m_com find v(xron1r.com) at=10m
meas tran m_out find v(xron1r.out1) at=10m
meas tran m_com_early find v(xron1r.com) at=5m
meas tran m_out_early find v(xron1r.out1) at=5m
let value = (m_out - m_com) / 0.05
let early = (m_out_early - m_com_early) / 0.05
echo "case: channel 1, 50 mA from OUT1 to COM"
echo "ron_ohm = $&value"
echo "earlier: $&early"

* BOOT current
meas tran m_boot find i(v.xboot0.vboot) at=10m
meas tran m_early find i(v.xboot0.vboot) at=5m
let value = -m_boot * 1e6
let early = -m_early * 1e6
echo "case: channel 0 on, COM and outputs at the rail"
echo "iboot_ua = $&value"
echo "earlier: $&early"
meas tran m_boot find i(v.xboot1.vboot) at=10m
meas tran m_early find i(v.xboot1.vboot) at=5m
let value = -m_boot * 1e6
let early = -m_early * 1e6
echo "case: channel 1 on, COM and outputs at the rail"
echo "iboot_ua = $&value"
echo "earlier: $&early"

* off current; the current into COM is i(vboot) - i(vcom)
meas tran m_off find i(v.xa1.vout1) at=10m
meas tran m_early find i(v.xa1.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at 0 V, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xa0.vout0) at=10m
meas tran m_early find i(v.xa0.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at 0 V, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xab.vcom) at=10m
meas tran m_boot find i(v.xab.vboot) at=10m
meas tran m_com_early find i(v.xab.vcom) at=5m
meas tran m_boot_early find i(v.xab.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: both channels off, COM at 0 V, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xau.vout0) at=10m
meas tran m_early find i(v.xau.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xau.vout1) at=10m
meas tran m_early find i(v.xau.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xau.vcom) at=10m
meas tran m_boot find i(v.xau.vboot) at=10m
meas tran m_com_early find i(v.xau.vcom) at=5m
meas tran m_boot_early find i(v.xau.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: VDD at 0 V, COM at 0 V, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xb1.vout1) at=10m
meas tran m_early find i(v.xb1.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at 0 V, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xb0.vout0) at=10m
meas tran m_early find i(v.xb0.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at 0 V, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xbb.vcom) at=10m
meas tran m_boot find i(v.xbb.vboot) at=10m
meas tran m_com_early find i(v.xbb.vcom) at=5m
meas tran m_boot_early find i(v.xbb.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: both channels off, COM at 0 V, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xbu.vout0) at=10m
meas tran m_early find i(v.xbu.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xbu.vout1) at=10m
meas tran m_early find i(v.xbu.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xbu.vcom) at=10m
meas tran m_boot find i(v.xbu.vboot) at=10m
meas tran m_com_early find i(v.xbu.vcom) at=5m
meas tran m_boot_early find i(v.xbu.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: VDD at 0 V, COM at 0 V, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xc1.vout1) at=10m
meas tran m_early find i(v.xc1.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at the highest rail, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xc0.vout0) at=10m
meas tran m_early find i(v.xc0.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at the highest rail, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xcb.vcom) at=10m
meas tran m_boot find i(v.xcb.vboot) at=10m
meas tran m_com_early find i(v.xcb.vcom) at=5m
meas tran m_boot_early find i(v.xcb.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: both channels off, COM at the highest rail, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xcu.vout0) at=10m
meas tran m_early find i(v.xcu.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xcu.vout1) at=10m
meas tran m_early find i(v.xcu.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xcu.vcom) at=10m
meas tran m_boot find i(v.xcu.vboot) at=10m
meas tran m_com_early find i(v.xcu.vcom) at=5m
meas tran m_boot_early find i(v.xcu.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xd1.vout1) at=10m
meas tran m_early find i(v.xd1.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at the highest rail, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xd0.vout0) at=10m
meas tran m_early find i(v.xd0.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at the highest rail, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xdb.vcom) at=10m
meas tran m_boot find i(v.xdb.vboot) at=10m
meas tran m_com_early find i(v.xdb.vcom) at=5m
meas tran m_boot_early find i(v.xdb.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: both channels off, COM at the highest rail, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xdu.vout0) at=10m
meas tran m_early find i(v.xdu.vout0) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_off find i(v.xdu.vout1) at=10m
meas tran m_early find i(v.xdu.vout1) at=5m
let value = abs(m_off) * 1e6
let early = abs(m_early) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&value"
echo "earlier: $&early"
meas tran m_com find i(v.xdu.vcom) at=10m
meas tran m_boot find i(v.xdu.vboot) at=10m
meas tran m_com_early find i(v.xdu.vcom) at=5m
meas tran m_boot_early find i(v.xdu.vboot) at=5m
let value = abs(m_boot - m_com) * 0.5e6
let early = abs(m_boot_early - m_com_early) * 0.5e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&value"
echo "earlier: $&early"
.endc
.end
