dc bench of mux2: on-resistance, off current and BOOT current

* Each case is its own copy of mux2 with fixed sources, settled by one
* transient. Every source rises from 0 V in the first microsecond, so the
* transient starts with uic from every node at 0 V, which is the true state
* at that instant and needs no operating point. The forced current
* follows from 2 to 3 us, and every figure is read at 50 us, more than five
* time constants of the gate hold with VDD absent. Operating points are
* not used: the body of res_xhigh_po has a negative resistance far outside its
* range, and on an off channel's divider, which carries only leakage, the
* solver can settle on a state with nodes hundreds of volts away.

* Every supply ramps in ten steps of 100 ns. With a single ramp of 1 us the
* run took steps of about 70 ns while VDD crossed the pull-down's threshold,
* and one copy at sf, -40 C with both channels off settled with Sn 0.5 V
* below VSS and 240 uA into COM, a state that the finer ramp does not reach.
.subckt roncase vsel=0 direction=1
xdut com out0 out1 boot en sel vdd 0 mux2
vboot boot com pwl(0 0 0.1u {0.1 * vc} 0.2u {0.2 * vc} 0.3u {0.3 * vc} 0.4u {0.4 * vc} 0.5u {0.5 * vc} 0.6u {0.6 * vc} 0.7u {0.7 * vc} 0.8u {0.8 * vc} 0.9u {0.9 * vc} 1u {1 * vc})
vout0 out0 0 pwl(0 0 0.1u {0.1 * vrail} 0.2u {0.2 * vrail} 0.3u {0.3 * vrail} 0.4u {0.4 * vrail} 0.5u {0.5 * vrail} 0.6u {0.6 * vrail} 0.7u {0.7 * vrail} 0.8u {0.8 * vrail} 0.9u {0.9 * vrail} 1u {1 * vrail})
vout1 out1 0 pwl(0 0 0.1u {0.1 * vrail} 0.2u {0.2 * vrail} 0.3u {0.3 * vrail} 0.4u {0.4 * vrail} 0.5u {0.5 * vrail} 0.6u {0.6 * vrail} 0.7u {0.7 * vrail} 0.8u {0.8 * vrail} 0.9u {0.9 * vrail} 1u {1 * vrail})
ven en 0 pwl(0 0 0.1u {0.1 * vdd} 0.2u {0.2 * vdd} 0.3u {0.3 * vdd} 0.4u {0.4 * vdd} 0.5u {0.5 * vdd} 0.6u {0.6 * vdd} 0.7u {0.7 * vdd} 0.8u {0.8 * vdd} 0.9u {0.9 * vdd} 1u {1 * vdd})
vsel sel 0 pwl(0 0 0.1u {0.1 * vsel} 0.2u {0.2 * vsel} 0.3u {0.3 * vsel} 0.4u {0.4 * vsel} 0.5u {0.5 * vsel} 0.6u {0.6 * vsel} 0.7u {0.7 * vsel} 0.8u {0.8 * vsel} 0.9u {0.9 * vsel} 1u {1 * vsel})
vvdd vdd 0 pwl(0 0 0.1u {0.1 * vdd} 0.2u {0.2 * vdd} 0.3u {0.3 * vdd} 0.4u {0.4 * vdd} 0.5u {0.5 * vdd} 0.6u {0.6 * vdd} 0.7u {0.7 * vdd} 0.8u {0.8 * vdd} 0.9u {0.9 * vdd} 1u {1 * vdd})
iforce 0 com pwl(0 0 2u 0 3u {0.05 * direction})
.ends

.subckt heldcase vcom=0 vout0=0 vout1=0 vsel=0 ven=0 vsupply=0
xdut com out0 out1 boot en sel vdd 0 mux2
vcom com 0 pwl(0 0 0.1u {0.1 * vcom} 0.2u {0.2 * vcom} 0.3u {0.3 * vcom} 0.4u {0.4 * vcom} 0.5u {0.5 * vcom} 0.6u {0.6 * vcom} 0.7u {0.7 * vcom} 0.8u {0.8 * vcom} 0.9u {0.9 * vcom} 1u {1 * vcom})
vboot boot com pwl(0 0 0.1u {0.1 * vc} 0.2u {0.2 * vc} 0.3u {0.3 * vc} 0.4u {0.4 * vc} 0.5u {0.5 * vc} 0.6u {0.6 * vc} 0.7u {0.7 * vc} 0.8u {0.8 * vc} 0.9u {0.9 * vc} 1u {1 * vc})
vout0 out0 0 pwl(0 0 0.1u {0.1 * vout0} 0.2u {0.2 * vout0} 0.3u {0.3 * vout0} 0.4u {0.4 * vout0} 0.5u {0.5 * vout0} 0.6u {0.6 * vout0} 0.7u {0.7 * vout0} 0.8u {0.8 * vout0} 0.9u {0.9 * vout0} 1u {1 * vout0})
vout1 out1 0 pwl(0 0 0.1u {0.1 * vout1} 0.2u {0.2 * vout1} 0.3u {0.3 * vout1} 0.4u {0.4 * vout1} 0.5u {0.5 * vout1} 0.6u {0.6 * vout1} 0.7u {0.7 * vout1} 0.8u {0.8 * vout1} 0.9u {0.9 * vout1} 1u {1 * vout1})
ven en 0 pwl(0 0 0.1u {0.1 * ven} 0.2u {0.2 * ven} 0.3u {0.3 * ven} 0.4u {0.4 * ven} 0.5u {0.5 * ven} 0.6u {0.6 * ven} 0.7u {0.7 * ven} 0.8u {0.8 * ven} 0.9u {0.9 * ven} 1u {1 * ven})
vsel sel 0 pwl(0 0 0.1u {0.1 * vsel} 0.2u {0.2 * vsel} 0.3u {0.3 * vsel} 0.4u {0.4 * vsel} 0.5u {0.5 * vsel} 0.6u {0.6 * vsel} 0.7u {0.7 * vsel} 0.8u {0.8 * vsel} 0.9u {0.9 * vsel} 1u {1 * vsel})
vvdd vdd 0 pwl(0 0 0.1u {0.1 * vsupply} 0.2u {0.2 * vsupply} 0.3u {0.3 * vsupply} 0.4u {0.4 * vsupply} 0.5u {0.5 * vsupply} 0.6u {0.6 * vsupply} 0.7u {0.7 * vsupply} 0.8u {0.8 * vsupply} 0.9u {0.9 * vsupply} 1u {1 * vsupply})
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
.option method=trap xmu=0.45

.control
tran 20n 50u 0 2u uic

* on-resistance
meas tran m_com find v(xron0f.com) at=50u
meas tran m_out find v(xron0f.out0) at=50u
let ron = (m_com - m_out) / 0.05
echo "case: channel 0, 50 mA from COM to OUT0"
echo "ron_ohm = $&ron"
meas tran m_com find v(xron0r.com) at=50u
meas tran m_out find v(xron0r.out0) at=50u
let ron = (m_out - m_com) / 0.05
echo "case: channel 0, 50 mA from OUT0 to COM"
echo "ron_ohm = $&ron"
meas tran m_com find v(xron1f.com) at=50u
meas tran m_out find v(xron1f.out1) at=50u
let ron = (m_com - m_out) / 0.05
echo "case: channel 1, 50 mA from COM to OUT1"
echo "ron_ohm = $&ron"
meas tran m_com find v(xron1r.com) at=50u
meas tran m_out find v(xron1r.out1) at=50u
let ron = (m_out - m_com) / 0.05
echo "case: channel 1, 50 mA from OUT1 to COM"
echo "ron_ohm = $&ron"

* BOOT current
meas tran m_boot find i(v.xboot0.vboot) at=50u
let iboot = -m_boot * 1e6
echo "case: channel 0 on, COM and outputs at the rail"
echo "iboot_ua = $&iboot"
meas tran m_boot find i(v.xboot1.vboot) at=50u
let iboot = -m_boot * 1e6
echo "case: channel 1 on, COM and outputs at the rail"
echo "iboot_ua = $&iboot"

* off current; the current into COM is i(vboot) - i(vcom)
meas tran m_off find i(v.xa1.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at 0 V, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xa0.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at 0 V, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xab.vcom) at=50u
meas tran m_boot find i(v.xab.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: both channels off, COM at 0 V, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xau.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xau.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xau.vcom) at=50u
meas tran m_boot find i(v.xau.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: VDD at 0 V, COM at 0 V, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xb1.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at 0 V, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xb0.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at 0 V, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xbb.vcom) at=50u
meas tran m_boot find i(v.xbb.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: both channels off, COM at 0 V, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xbu.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xbu.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at 0 V, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xbu.vcom) at=50u
meas tran m_boot find i(v.xbu.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: VDD at 0 V, COM at 0 V, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xc1.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at the highest rail, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xc0.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at the highest rail, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xcb.vcom) at=50u
meas tran m_boot find i(v.xcb.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: both channels off, COM at the highest rail, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xcu.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the lowest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xcu.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the lowest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xcu.vcom) at=50u
meas tran m_boot find i(v.xcu.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the lowest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xd1.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 1 off while channel 0 is on, COM at the highest rail, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xd0.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: channel 0 off while channel 1 is on, COM at the highest rail, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xdb.vcom) at=50u
meas tran m_boot find i(v.xdb.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: both channels off, COM at the highest rail, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xdu.vout0) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the highest rail, current into OUT0"
echo "ioff_ua = $&ioff"
meas tran m_off find i(v.xdu.vout1) at=50u
let ioff = abs(m_off) * 1e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the highest rail, current into OUT1"
echo "ioff_ua = $&ioff"
meas tran m_com find i(v.xdu.vcom) at=50u
meas tran m_boot find i(v.xdu.vboot) at=50u
let ioff = abs(m_boot - m_com) * 0.5e6
echo "case: VDD at 0 V, COM at the highest rail, off output at the highest rail, current into COM due to one channel, half of both"
echo "ioff_ua = $&ioff"
.endc
.end
