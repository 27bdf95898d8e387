# SKY130 channel and mux2

The SKY130 mux2 is drawn in xschem as five cells over the switch pair: `limiter`, `driver`, `channel`, `nonoverlap` and `mux2`. Every device is a kit device (nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po and cap_mim_m3_1), and no ideal element, behavioural source or standard cell is used. The sizes are read from `sizes/sky130.tcl` at netlisting. They were chosen by the hand calculation below from the committed fits, and the size file's first comment line says so until `bieswitchsizer size` writes it. The driver carries the turn-off device of the second review, timed by the non-overlap stage as Changes to the plan describes it in the section Turn-off device on SKY130. The driver places the gate limiter, the cell `limiter`, which the note Gate limiter of the SKY130 driver describes with its hand calculation and its runs.

## Ports

| Cell | Ports, in order |
|---|---|
| pair | COM OUT S G VSS |
| limiter | BOOT G COM OUT CLAMP VSS |
| driver | BOOT G S EN ENB CHARGED VSS COM OUT |
| channel | COM OUT BOOT EN ENB CHARGED G VSS |
| nonoverlap | EN SEL G0 G1 EN0 ENB0 CHARGED0 EN1 ENB1 CHARGED1 VDD VSS |
| mux2 | COM OUT0 OUT1 BOOT EN SEL VDD VSS |

## Driver

The driver of one channel holds these devices.

| Device | Connection | Size |
|---|---|---|
| MH, headroom | nfet, drain and gate on BOOT, source and body on H, in deep n-well | W 100, L 1, 5 fingers |
| MP, high-side pfet | source H, gate P, drain G, body BOOT | W 60, L 0.5, 3 fingers |
| R1A, R1B | res_xhigh_po from BOOT to P in two segments | W 0.35, L 67.805 each, 1 MΩ in all |
| MC1 to MC4, clamp | diode-connected nfets from BOOT to P, each body on its own source, in deep n-well | W 5, L 1 each |
| R2A, R2B | res_xhigh_po from P to ED in two segments | W 0.35, L 20.36 each, 300 kΩ in all |
| C2A, C2B | cap_mim_m3_1 across each R2 segment | 10 × 10 µm each |
| ME, enable | nfet from ED to VSS, gate EN | W 5, L 0.5 |
| MD, pull-down | nfet from G to VSS, gate ENB | W 20, L 0.5 |
| RHA, RHB, gate hold | res_xhigh_po from G to S in two segments | W 0.35, L 67.805 each, 1 MΩ in all |
| MT, turn-off | pfet from BOOT to P, gate Q, body BOOT | W 4, L 0.5 |
| MQC1 to MQC3, turn-off clamp | diode-connected nfets from BOOT to Q, each body on its own source, in deep n-well | W 5, L 1 each |
| RQU, release | res_xhigh_po from Q to BOOT | W 0.35, L 67.805, 500 kΩ |
| CQ, bypass | cap_mim_m3_1 from BOOT to Q | 10 × 10 µm |
| MK, kick | nfet from Q to EN, gate CHARGED, body VSS | W 1, L 1 |
| xlimiter, gate limiter | cell limiter on BOOT, G, COM, OUT and VSS, its bias tap CLAMP on K3 | the note Gate limiter of the SKY130 driver, section Devices |

Widths and lengths are in µm. Resistances are at the typical corner, from the fits.

When EN is high, ME pulls ED to VSS, and the current through R2 sets BOOT less P. The clamp stack limits BOOT less P to about four diode drops, so R1 and the clamp share the current that R2 draws. MP then charges G from H, which sits one diode drop of MH below BOOT, so the gate settles about one drop below COM + VC. When EN falls, MD starts to discharge G, and the kick device MK, whose gate CHARGED stays high until the non-overlap stage reads G discharged, pulls Q down to the turn-off clamp. MT then raises P to BOOT within a few nanoseconds, so MP stops conducting into MD. Once G reads discharged, CHARGED falls, MK lets go, RQU returns Q to BOOT and R1 holds P at BOOT for the rest of the off state. CQ makes Q follow a fast rise of BOOT, such as the rise of COM when a channel turns on, which would otherwise leave Q behind BOOT and let MT fight the divider. Without VDD, MD and MK are off, R1 holds P at BOOT, and the gate hold ties G to S, so the pair stays off while BOOT is present.

MK's source is EN and not VSS, so that it conducts only while EN is low. At a turn-on CHARGED rises with G, but EN is already high and MK stays off. The turn-off device draws no current from BOOT in a settled state, because Q sits at BOOT in both of them.

By the hand calculation no res_xhigh_po segment holds more than 5.0 V in the settled states: R1 holds at most the clamp voltage in two segments, R2 at most BOOT less the clamp in two segments, and the hold at most the gate drive in two segments. RQU and CQ hold at most the turn-off clamp voltage, and only while MK conducts. The tran bench checks every segment, but it prints only the least margin of the whole circuit, which lies elsewhere (section Results). The bridging capacitors divide an enable edge evenly across the two R2 segments. Their effect on t90 and vsg is measured by the tran bench (section Results).

## Non-overlap stage

The non-overlap stage runs on VDD and is drawn from the kit's 5 V devices. EN0 is EN and not SEL and "gate 1 discharged", and EN1 is EN and SEL and "gate 0 discharged", each from a three-input NAND whose output is the channel's ENB and an inverter that gives its EN. A disable is therefore immediate, and an enable waits until the other channel's gate has fallen. Each gate is sensed through an nfet whose gate sits at VDD, which passes at most VDD less a threshold to a detector inverter, so the 10 V of an on gate never reaches a VDD-domain gate. The detector's nfet is four times wider than its pfet, which puts its threshold below VDD/2. The threshold was not simulated on its own. An inverter after each detector gives CHARGED0 and CHARGED1, high while that gate has not yet read discharged, which time the kick of each channel's turn-off device.

## Hand calculation

Every figure below comes from the committed fits (Device fits) through `bss::fit`, at the case that sets each size.

### Switch width

The worst on-resistance case is ss, 125 °C, VC 4.5 V and the rail at 4.5 V. The gate hold carries (VC less the headroom drop) over 1.15 MΩ (two segments at the high resistor corner), which is 3.40 µA, or 0.17 µA for each of the 20 units of 5 µm in MH. The fitted diode gives a drop of 0.586 V at that current, so VGS is 3.914 V. Ron·W at that VGS with the source at 4.5 V is 3421 Ω·µm, and the pair of two devices of 2200 µm gives 2 × 3421 / 2200 = 3.11 Ω. The switch pair's layout adds about 0.53 Ω at this case (the switch pair note, section Results), which leaves 0.36 Ω of the 4 Ω limit. The width of 2200 µm is therefore kept.

At ff, 125 °C and VC 5.5 V the headroom drop is at its least, 0.553 V at 0.25 µA per unit, and the gate settles 4.95 V above COM. With 50 mA the lower channel terminal lies up to about 0.1 V below COM, so the gate stays about 0.45 V inside the 5.5 V gate limit.

### Clamp

The clamp ceiling is the smaller of the vsg row's 5.0 V and the pfet's 5.5 V limit, less a margin. Four fitted diodes of W 5 and L 1 give at most 4.83 V at 25 µA (fs, -40 °C) and at least 3.90 V at 25 µA (sf, 125 °C), so N is 4. Five diodes give about 5.9 V at -40 °C, above the vsg row, which the extra_clamp_diode fault needs.

### Turn-off device

The turn-off clamp of three fitted diodes of W 5 and L 1 holds Q 2.44 V (sf, 125 °C) to 3.31 V (fs, -40 °C) below BOOT at 10 µA, and 4.09 V (ff, -40 °C) to 4.55 V (ss, 125 °C) below it at 100 µA, so MT's source-to-gate voltage stays inside the pfet's 5.5 V at every corner. At those gate voltages MT of W 4 and L 0.5 sources 318 µA to 1283 µA (driver fit, 4.5 V across), which raises P, about 0.3 pF, by the clamp voltage in 0.9 ns to 2.8 ns. Before that, MK must discharge CQ and MT's gate by the clamp voltage, about 0.6 pC. RQU of 500 kΩ returns Q to BOOT with a time constant of about 0.1 µs, so Q is back within 1 % of the clamp voltage by the next SEL edge of the tran bench 500 ns later, and it draws at most 4.55 V / 500 kΩ = 9.1 µA while MK conducts. CQ of 10 × 10 µm is about 30 times MT's gate, so a rise of BOOT reaches Q almost whole.

### Divider and gate hold

With one channel on, BOOT supplies R2, whose current is (BOOT less the clamp) over R2, and the gate hold. The clamp carries R2's current less R1's share, iterated on the diode fit. At the highest BOOT of 10 V:

| Case | Clamp voltage | R2 current | Hold current | BOOT current |
|---|---|---|---|---|
| ff, -40 °C (low resistors) | 4.19 V | 22.8 µA | 5.5 µA | 28.3 µA |
| tt, 27 °C | 4.11 V | 19.6 µA | 4.8 µA | 24.4 µA |
| ss, 125 °C (high resistors) | 3.94 V | 17.6 µA | 4.3 µA | 21.8 µA |

The sum stays inside the iboot row's 40 µA with 11.7 µA to spare at its worst. The turn-off device adds nothing in a settled state, because Q sits at BOOT and MK is off. The gate limiter's standing current of 0.33 µA to 0.67 µA by its hand calculation (the note Gate limiter of the SKY130 driver, section Hand calculation) comes out of the spare current. ngspice applies no temperature coefficient to the res_xhigh_po body, so the silicon at 125 °C draws more than these figures (Design review, row 5.1).

R1 sets BOOT less P before the clamp conducts. At the first enable of a converter, COM is at 0 V and BOOT equals VC, so with 1 MΩ over 300 kΩ the divider gives 4.5 × 1 / 1.3 = 3.46 V at VC 4.5 V, which drives MP.

## Benches

### dc

`benches/dc.spice` places one copy of mux2 for each case, each with fixed sources, and settles them together in one transient of 50 µs. Every source rises from 0 V in the first microsecond, so the transient starts from a state with every node at 0 V, and the 50 mA follows from 2 to 3 µs. Every figure is read at 50 µs, which is more than five time constants of the gate hold when VDD is absent. Operating points are not used, because the body of res_xhigh_po has a negative resistance far outside its range, and on an off channel's divider, which carries only leakage, the solver settled on states with nodes hundreds of volts away in some corners.

| Figure | Cases |
|---|---|
| ron_ohm | each channel, 50 mA from COM to OUTn and back, OUTn and the other output at the rail |
| iboot_ua | each channel on, COM and both outputs at the rail |
| ioff_ua | COM at 0 V or the highest rail, the off output at the lowest or the highest rail: the current into OUT1 with channel 0 on and OUT0 at COM, the same for OUT0, the current into COM with both channels off, and the currents into OUT0, OUT1 and COM with VDD at 0 V |

With both channels off in the same state, each draws the same current from COM, so the current into COM due to one channel is printed as half of what the COM source delivers. The rail extremes come from `benches/rails_sky130.spice`, which the configuration includes. One run of the bench takes about 9 s on one thread.

### qinj

`benches/qinj.spice` holds COM at the rail with BOOT at VC above it, charges a 1 nF load on OUT0 through channel 0, lets EN fall at 200 ns and prints the charge C·ΔV between 190 ns and 1.2 µs in magnitude. It runs at each corner's own supplies.

### tran

`benches/tran.tcl KIT` is a signoff command bench. It reads the netlist that signoff gives it in SIGNOFF_NETLIST, schematic or extracted, flattens it and finds every device of the kit's safe-operating-area table (`kits/KIT/soa.tcl`). A card it cannot read, a device that the table does not know, an ideal element, a missing table or a measurement that cannot be made stops it with a message and a non-zero status. The channels are found by topology, whatever the names: a switch is an nfet with a channel terminal on OUTn, its gate is Gn, the driver pfet is the pfet with a channel terminal on Gn, and its gate is Pn.

The statement of work gives the COM load of mux2 as 50 mA with a capacitance from none up to 100 nF, so every run of the bench drives both ends of that range, 100 Ω to VSS alone and 100 Ω with 100 nF. Each end is one deck that includes SIGNOFF_HEADER and the netlist, and the two decks run in ngspice one after the other, each on one thread. The bench measures the waveforms itself. BOOT sits VC above COM through an ideal source, and OUT0 and OUT1 are held at the rail. Every source rises from 0 V in the first microsecond, and each transient starts with uic from every node at 0 V, so the first enable starts with COM at 0 V and BOOT at VC.

The end without capacitance, COM loaded by 100 Ω:

| Time | Event |
|---|---|
| 0 to 1 µs | VDD, the rail and BOOT rise from 0 V |
| 2.0 µs | EN rises, channel 0 turns on |
| 2.2 µs | 50 mA from COM to OUT0 on top of the load current, reached in 10 ns |
| 2.3 µs | 50 mA from OUT0 to COM |
| 2.4 µs | the forced current ends |
| 2.5 µs | SEL rises, channel 0 turns off and channel 1 on |
| 2.7 to 2.9 µs | 50 mA each way through channel 1, at the same offsets |
| 3.0 µs | SEL falls, channel 1 turns off and channel 0 on |
| 3.3 µs | EN falls, and the load pulls COM to 0 V, with BOOT at VC, as in the converter's charge phase |
| 3.6 µs | end |

The capacitive end, COM loaded by 100 Ω and 100 nF:

| Time | Event |
|---|---|
| 0 to 1 µs | VDD, the rail and BOOT rise from 0 V |
| 2.0 µs | EN rises, channel 0 turns on and charges COM |
| 5.5 µs | 50 mA from COM to OUT0 on top of the load current, reached in 10 ns |
| 7.0 µs | 50 mA from OUT0 to COM |
| 8.5 µs | the forced current ends |
| 10.0 µs | SEL rises, channel 0 turns off and channel 1 on |
| 13.5 to 16.5 µs | 50 mA each way through channel 1, at the same offsets |
| 18.0 µs | SEL falls, channel 1 turns off and channel 0 on |
| 19.0 µs | EN falls |
| 19.1 µs | the low-side switch closes and pulls COM to 0 V, with BOOT at VC, as in the converter's charge phase |
| 20.5 µs | end |

Each interval from one event of a table to the next, from EN rising on, is a phase. A phase starts from a settled COM and ends only once COM has settled again, and the bench checks every phase before it measures anything. Over the last 50 ns of each phase at the end without capacitance, and over the last 500 ns at the capacitive end, COM must stay within 1 % of the rail of its value at the end of the phase. Before EN rises and at the end of the run it must stay within 1 % of the rail of 0 V. A phase that has not settled stops the bench with a message that names the end and the phase, and no figure is printed. In a settling with one time constant, COM that moves by less than 1 % of the rail over ln 2 time constants lies within 1 % of its final value, so the window of 500 ns holds for 100 nF charged through up to 7.2 Ω.

At the capacitive end the pair charges COM from 0 V after EN rises, and the gate, which rides on COM through BOOT, follows it up. In the corner run below COM came within 1 % of the rail of its settled value 0.69 µs to 2.02 µs after the edge. The forced current reaches the pair through the capacitor with a time constant of about 0.3 µs, so each of its steps lasts 1.5 µs, and the capacitor holds COM through the break at each SEL edge. Through 100 Ω alone COM would take about 50 µs after EN falls to come within 1 % of 0 V. In the converter the low-side switch pulls COM to 0 V in the charge phase, so the bench places a switch of 1 Ω from COM to VSS, a conductance driven by a bench-side source, which closes 100 ns after EN falls and stays closed to the end. In the corner run the gate of channel 0 fell below 1 V within 9.5 ns of EN falling, and OUT0 carried less than 1 µA when the switch closed. The switch discharges 100 nF with a time constant of 100 ns. The fast fall of COM and BOOT that the load alone gives is judged at the end without capacitance (Design review, row 5.9).

| Figure | Ends | Measurement |
|---|---|---|
| vsg_v | both | the peak of BOOT less Pn of each driver from 1.5 µs on |
| t90_ns | both | from EN or SEL crossing VDD/2 to the incoming Gn crossing 90 % of its swing, for EN rising and both SEL edges; the swing runs from 5 ns before the edge to 10 ns before the next edge of EN or SEL |
| bbm_ns | without capacitance | from the outgoing channel's current through 10 % of its value before the edge to the incoming channel's current through 10 % of its value before the next edge, for both SEL edges; an overlap gives a negative value |
| qboot_pc | both | the charge drawn from BOOT from each SEL edge to the next edge of SEL or EN, or to 200 ns after it, whichever comes first; each window holds one turn-off and one turn-on |
| soa_margin_v | both | the least margin of any device to its limits from 1.5 µs on, after the supplies have settled |

Every figure follows a case line that starts with its end, `COM load 100 ohm` or `COM load 100 ohm and 100 nF`, and signoff judges every value printed under a name, so each row must be met at both ends. bbm_ns is printed only at the end without capacitance, because the capacitor holds COM through the break and its time constant would hide a break of 1 ns in the channel currents. At the capacitive end t90 of the EN edge includes the charge of COM, because the gate reaches 90 % of its swing only once COM has come most of the way to the rail.

The run of the bench at every corner and combination of its rows (`signoff sim signoff/mux2_sky130.toml tran --schematic -j 3`, 40 corner runs and 120 mismatch samples) settled every phase at both ends. Its worst figures at the corners are these.

| Figure | Limit | 100 Ω | 100 Ω and 100 nF |
|---|---|---|---|
| vsg_v | at most 5.0 V | 5.927 V at ss, -40 °C, VC 5.5 V, rail 4.5 V, at the enable; 27 of 80 values above the limit | 6.508 V at ss, -40 °C, VC 5.5 V, rail 4.5 V, at SEL rising; 42 of 80 values above the limit |
| t90_ns | at most 20 ns | 30.53 ns at sf, 125 °C, VC 4.5 V, rail 1.8 V, SEL rising; 56 of 120 values above the limit | 1060 ns at fs, 125 °C, VC 4.5 V, rail 4.5 V, EN rising; every EN edge at 197 ns to 1060 ns, and the SEL edges at most 29.20 ns at sf, 125 °C, VC 4.5 V, rail 1.8 V; 60 of 120 values above the limit |
| bbm_ns | at least 1 ns | 3.102 ns at sf, -40 °C, VC 5.5 V, rail 1.8 V | not printed |
| qboot_pc | at most 100 pC | 53.66 pC at ff, 125 °C, VC 5.5 V, rail 4.5 V | 57.95 pC at ff, 125 °C, VC 5.5 V, rail 4.5 V |
| soa_margin_v | at least 0 V | -0.867 V at ss, 125 °C, VC 4.5 V, rail 4.5 V, body of channel 1's turn-off pfet | -0.581 V at sf, 125 °C, VC 5.5 V, rail 4.5 V, body of the limiter nfet xmd1 of channel 1 |

Over the mismatch samples the worst figures were 6.317 V of vsg at tt, -40 °C, VC 5.5 V and a 4.5 V rail (sample 1) and 433.8 ns of t90 at tt, 125 °C, VC 4.5 V and a 1.8 V rail (sample 4), both at the capacitive end, and 4.471 ns of bbm at tt, -40 °C, VC 5.5 V and a 4.5 V rail (sample 26). At the capacitive end vsg peaks at the SEL edges, where COM and BOOT stay at the rail through the break. At the end without capacitance the load pulls them down in the break (Design review, row 5.9), and vsg peaks at the enable.

In that run one end took 4.5 to 10.2 s of ngspice without capacitance and 4.9 to 11.5 s with it, on one thread each, with three bench runs at a time on the machine and other work on its cores, and the whole run took 24 min 14 s. One run of the bench alone at tt, 27 °C, VC 4.5 V and a 4.5 V rail took 5.6 s and 8.7 s of ngspice and 26 s in all. The rest is Tcl, most of it the safe-operating-area check at about 5 s for each end. The bench before the capacitive end took 13 s in all in the same way, 8.5 s of it in ngspice, so the 160 tran runs of a signoff run of mux2_sky130 take about 35 core-minutes more.

The capacitive end runs with a step limit of 5 ns, against 1 ns at the other end. At tt, 27 °C, VC 4.5 V and a 4.5 V rail a step limit of 1 ns took 33 s of ngspice for that end against 8.7 s, and moved vsg by 0.04 V, t90 of the SEL edges by 0.21 ns, qboot by 0.22 pC and the margin by less than 0.1 mV. Runs at ss, -40 °C, VC 5.5 V and at fs, 125 °C, VC 4.5 V, both with a 4.5 V rail, on a draft of the sequence whose capacitive phases were shorter, moved the same figures by at most 0.03 V, 0.26 ns, 0.34 pC and 1.1 mV.

### step

`benches/step.tcl KIT` holds OUT0 at the kit's highest rail and OUT1 at its lowest, with 1 µF on COM and BOOT VC above COM. EN rises at 2 µs, SEL rises at 25 µs and falls at 55 µs, and the run ends at 85 µs. Each step lasts 30 µs, and the bench fails unless COM has come within 1 % of the new rail by the end of it, so a step is never judged before it is over. For each step it prints soa_margin_v, the least margin of any device within the step, gate_v, the peak of the incoming switch gate above the lower of COM and its output, and ipair_peak_a, the peak current through the incoming pair. The row rail_step_gate reads gate_v against the 5.5 V gate limit, because the margin also counts every transient forward bias of a body junction (Design review, row 5.6). A run takes 2.5 to 3.3 s of ngspice on one thread (20 runs of the signoff run before the turn-off device was drawn). One run at tt, 27 °C and VC 4.5 V took 7.7 s with the trapezoidal rule and 8.4 s with gear, three runs at a time on the machine.

### limiter

`benches/limiter.spice` turns channel 0 on with OUT0 at the rail and raises COM above OUT0 at 50 mV/µs from 5 µs to 55 µs, by up to 2.5 V, with BOOT VC above COM. The pair then carries the current that the mismatch drives through it, as it does while a capacitor on COM discharges into OUT0, but slowly enough for the limiter to follow. It prints limiter_gate_v, the highest gate above OUT0 over the sweep, which the row limiter_gate reads, and two figures that no row reads: limiter_drop_v, how far the gate lies below its settled level plus the mismatch at a mismatch of 0.16 V, the pair's drop at 50 mA at ff and 125 °C, and limiter_load_ua, the BOOT current at that mismatch above the one at no mismatch.

### unpowered

`benches/unpowered.tcl KIT` turns channel 0 on with COM loaded by 100 Ω and both outputs at the rail, then lets VDD and EN fall in 100 ns at 3 µs. The run lasts 50 µs after the fall, five time constants of the gate hold at the high resistor corner (1.15 MΩ against about 7.5 pF of switch gates), with a step limit of 20 ns, and prints soa_margin_v from the fall of VDD on. One run at tt, 27 °C, VC 5.5 V and a 4.5 V rail took 5.3 s of ngspice with the trapezoidal rule and 5.7 s with gear, three runs at a time on the machine.

Both benches share the netlist reader, the safe-operating-area check and the run of ngspice with the tran bench, and with it the solver of the next section.

### Solver of the command benches

The tran, step and unpowered benches share one control section. Each runs ngspice's trapezoidal rule with xmu 0.45 from uic, with a first step of 1 ns, and with its own step limit of 1 ns at the tran bench's end without capacitance, 5 ns at its capacitive end and 20 ns in the step and unpowered benches. ngspice's default xmu of 0.5 is the plain trapezoidal rule, and a smaller value damps it.

The benches ran the gear method before. On netlist copies with wider drivers, gear stopped on a time step too small about 10 ps after the start and at the enable edges, at nodes such as xdut.en1 and vvdd#branch, or crawled for minutes, while the trapezoidal rule with xmu 0.45, uic and a first step of 1 ns ran each such deck through in 4 to 6 s (runs reported with issue 19 and not repeated here). Without uic those decks printed a warning of a singular matrix at the operating point, which the log check counts as an error. The tran deck of the mux2 as drawn printed no such warning without uic in one run at tt, 27 °C, VC 4.5 V and a 4.5 V rail. The tran bench started with a first step of 0.1 ns before, and the step and unpowered benches already took 1 ns, because 0.1 ns stalled at 4 ps on a body diode of the logic.

Gear had been chosen because two mismatch samples rang with the plain trapezoidal rule at the step of the forced current. The tran bench, before it drove the capacitive end, ran the nominal case and 40 mismatch samples at tt, 125 °C, VC 4.5 V and a 1.8 V rail with each method (`signoff sim signoff/mux2_sky130.toml tran --schematic --corner tt --samples 40 --at temp=125 --at vc=4.5 --at vrail=1.8`, and the same decks with their method line changed). A script outside the project, not kept, looked for ringing within 100 ns of each step of the forced current, as successive differences above 0.1 mA in a current or 1 mV in a voltage whose sign changed from one to the next. The two runs named below had 32 and 12 such changes in a row, and no other run had one.

| Method | Runs through | Ringing | ngspice time per run |
|---|---|---|---|
| gear | 41 of 41 | none | 5.4 to 9.1 s |
| trapezoidal | 40 of 41 | sample 17, ±17 µA in the off channel's current from 2.71 µs on, without decay | 6.1 to 8.7 s, and 35 s for sample 3, which stopped on a time step too small at the end of the run, at vsel#branch |
| trapezoidal, xmu 0.45 | 41 of 41 | sample 5, ±1 mA in the off channel's current and ±0.3 mV on COM, from the end of the current's rise at 2.71 µs, dying away within about 12 ns | 5.1 to 9.2 s |

Over the 41 runs the figures of gear and of xmu 0.45 differ by at most 0.75 % in bbm, 0.65 % in vsg and t90, 0.50 % in qboot and 6.3 mV in the margin, and sample 5 lies within those bounds. With xmu 0.4, samples 3, 5 and 17 ran through without ringing in one run each. The benches keep 0.45, the value with which the decks of the wider drivers ran through.

The corner run in section tran holds the same 41 cases with both ends. Sample 5 rang in the same way at the end without capacitance, and no run rang at the capacitive end.

The figures of the three benches at tt, 27 °C with each method are below. The tran decks are the bench's own with only the method line changed, and the step and unpowered figures come from the benches before and after the change of method, which left their first step and step limit as they were. The step bench ran at VC 4.5 V and the unpowered bench at VC 5.5 V and a 4.5 V rail.

| Bench | Figure | Case | gear | trapezoidal, xmu 0.45 | Difference |
|---|---|---|---|---|---|
| tran, 100 Ω | vsg_v | driver of OUT0 | 5.051 V | 5.030 V | -0.41 % |
| tran, 100 Ω | vsg_v | driver of OUT1 | 4.951 V | 4.918 V | -0.65 % |
| tran, 100 Ω | t90_ns | EN rising | 13.68 ns | 13.66 ns | -0.12 % |
| tran, 100 Ω | t90_ns | SEL rising | 22.06 ns | 22.10 ns | +0.23 % |
| tran, 100 Ω | t90_ns | SEL falling | 21.92 ns | 21.92 ns | 0.00 % |
| tran, 100 Ω | bbm_ns | SEL rising | 10.31 ns | 10.24 ns | -0.67 % |
| tran, 100 Ω | bbm_ns | SEL falling | 10.22 ns | 10.20 ns | -0.14 % |
| tran, 100 Ω | qboot_pc | SEL rising | 41.97 pC | 42.24 pC | +0.65 % |
| tran, 100 Ω | qboot_pc | SEL falling | 41.88 pC | 42.08 pC | +0.47 % |
| tran, 100 Ω | soa_margin_v | turn-off pfet of channel 0, body | -0.756 V | -0.755 V | +1.2 mV |
| tran, 100 Ω and 100 nF | vsg_v | driver of OUT0 | 5.701 V | 5.688 V | -0.23 % |
| tran, 100 Ω and 100 nF | vsg_v | driver of OUT1 | 5.717 V | 5.713 V | -0.07 % |
| tran, 100 Ω and 100 nF | t90_ns | EN rising | 804.2 ns | 804.4 ns | +0.03 % |
| tran, 100 Ω and 100 nF | t90_ns | SEL rising | 13.03 ns | 13.39 ns | +2.81 % |
| tran, 100 Ω and 100 nF | t90_ns | SEL falling | 13.20 ns | 13.45 ns | +1.85 % |
| tran, 100 Ω and 100 nF | qboot_pc | SEL rising | 44.93 pC | 46.28 pC | +3.01 % |
| tran, 100 Ω and 100 nF | qboot_pc | SEL falling | 44.97 pC | 46.34 pC | +3.04 % |
| tran, 100 Ω and 100 nF | soa_margin_v | least margin of the run | -0.444 V | -0.464 V | -20.5 mV |
| step | soa_margin_v | COM from OUT0 to OUT1 | -0.459 V | -0.452 V | +7.0 mV |
| step | gate_v | COM from OUT0 to OUT1 | 4.076 V | 4.062 V | -0.33 % |
| step | ipair_peak_a | COM from OUT0 to OUT1 | 0.6007 A | 0.5974 A | -0.55 % |
| step | soa_margin_v | COM from OUT1 back to OUT0 | -0.446 V | -0.414 V | +32.1 mV |
| step | gate_v | COM from OUT1 back to OUT0 | 3.780 V | 3.780 V | 0.00 % |
| step | ipair_peak_a | COM from OUT1 back to OUT0 | 0.5196 A | 0.5188 A | -0.14 % |
| unpowered | soa_margin_v | from the fall of VDD | -0.572 V | -0.580 V | -7.8 mV |

At the end without capacitance every figure agrees within 0.7 %, and the bench before the capacitive end, with gear and a first step of 0.1 ns, gave the figures of the gear column within 0.001 V and 0.004 ns. At the capacitive end t90 of the SEL edges and qboot differ by up to 3 %, and the margin by 20.5 mV. With a step limit of 0.2 ns the two methods came within 0.6 % of each other in qboot and t90 and 0.9 % in vsg, but were still 24.8 mV apart in the margin, -0.450 V with gear and -0.474 V with xmu 0.45 (one run each). These margins are forward biases of body junctions (Design review, row 5.6). In the rising step of the step bench the worst device changed with the method from a non-overlap nfet to a clamp nfet of channel 0, and in the falling step it stayed the same non-overlap nfet and moved by 32 mV. The soa, rail_step_soa and unpowered_soa rows are missed on the schematic by far more than these differences.

The step and unpowered benches ran at every corner and combination of their rows with xmu 0.45 (`signoff sim signoff/mux2_sky130.toml step --schematic -j 3`, and the same for unpowered). Every step settled, and a run took 6.2 to 10.0 s of ngspice in the step bench and 4.0 to 7.3 s in the unpowered bench, three runs at a time on the machine. rail_step_soa is worst with -0.574 V at sf, 125 °C and VC 5.5 V, the forward body bias of a limiter nfet of channel 0, and unpowered_soa with -0.547 V at sf, 125 °C, VC 5.5 V and a 4.5 V rail, against -0.685 V and -0.539 V in the signoff run of section Results. The R1 segment that set the worst rail step there, at ss, -40 °C and VC 5.5 V, now holds 5.52 V, where the same deck with gear gave 5.68 V. With reltol 1e-4 or trtol 1 both methods stopped on that deck on a time step too small, so which of the two lies nearer is open. rail_step_gate stays 5.172 V at its worst, and the peak pair current of a step 0.910 A.

### Safe-operating-area rule

At every time point the source of an nfet is the lower of its channel terminals and the source of a pfet the higher one. The table limits, each in magnitude, the gate to that source (vgs), the gate to the other channel terminal (vgd) and the channel (vds), and it limits the body against the source with its sign (vbs_min and vbs_max), so that an nfet body above its source fails. A res_xhigh_po segment is limited in its voltage and in its current per µm of width, which the bench reads from the head resistor inside the kit's subcircuit. The current margin is given as a voltage: how much more the segment may hold before its current reaches the limit.

| Device | vgs | vgd | vds | Body | Other |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 5.5 V | 11.0 V | 11.0 V | -5.5 to 0 V | |
| pfet_g5v0d10v5 | 5.5 V | 11.0 V | 11.0 V | 0 to 5.5 V | |
| res_xhigh_po | | | | | 5.0 V, 500 µA per µm |
| cap_mim_m3_1 | | | | | 5.0 V, the project's choice |

The SKY130 figures come from the SkyWater SKY130 PDK documentation, Device Details (5.0V/10.5V NMOS FET, 5.0V/10.5V PMOS FET and P- poly precision resistors). No document on this machine gives a limit for the MiM capacitor, so the table takes the 5.0 V of the segments it bridges. The SG13G2 table takes the Process Specification's gate limit of 3.3 V (sections 2.4 and 2.5) for L of 0.6 µm and more on nfets and 0.5 µm and more on pfets, the voltage class of 3.3 V for the channel and the junction breakdown of 12 V for the body, and limits rhigh to 0.6 mA per µm (section 2.9).

### Checks

tests/dc.test runs the dc bench at ss, 125 °C, VC 4.5 V and a 4.5 V rail and compares each kind of figure with the hand calculation.

| Figure | Bench | Hand | Allowed |
|---|---|---|---|
| ron_ohm, channel 0, COM to OUT0 | 3.059 Ω | 3.110 Ω | 10 % |
| iboot_ua, channel 0 on | 18.59 µA | 18.42 µA | 15 % |
| ioff_ua, VDD at 0 V, COM at 0 V, OUT0 at 4.5 V | 0.101 µA | at most 0.181 µA | 0.4 to 1 times |

The off-current bound is one device of 2200 µm holding 4.5 V at VGS 0 V, from the fitted leakage. The device on the output side holds the rail with its gate tied to the shared source through the gate hold, but that source sits above VSS, and the body effect cuts the current to 0.56 times the bound.

tests/tran_run.test runs the tran bench at tt, 27 °C, VC 4.5 V and a 4.5 V rail. The hand values are held to the figures of the end without capacitance.

| Check | Result |
|---|---|
| t90 of EN rising against a constant-current estimate, in which the driver pfet holds its saturation current while Pn sits the clamp voltage below BOOT and its source one headroom drop below BOOT | 13.66 ns against 7.6 ns; the estimate is a lower bound, and the bench must lie within 1 to 2 times it |
| the soa margin of the worst device against its terminal voltages as ngspice prints them at the worst instant | agree within 5 mV |
| a copy of the netlist whose non-overlap stage no longer waits for the other gate | bbm negative on both SEL edges |
| the figures of each end, counted under the case lines that name it | two vsg, three t90, two qboot and one soa figure at each end, and two bbm figures at the end without capacitance only |
| every case line | names its end, and each end reports its own ngspice run, the end without capacitance first |
| a copy of the netlist whose switch devices are an eighth as wide, about 25 Ω for the pair | the bench stops at the capacitive end, because COM has not settled by the end of the enable phase, and prints no figure |
| qboot_pc of the SEL rising window against the charge of the incoming switch gates from 0 V to their settled level (fits) and of Pn | 42.24 pC against 41.17 pC, a ratio of 1.026, with the turn-off device, the limiter and the trapezoidal rule (1.019 with gear); one case expects 1 to 2 times the hand value, written when the outgoing driver still conducted into its pull-down, and a second 0.8 to 1.25 times it. With the turn-off device alone the ratio was 0.987, and the first case was a listed miss until the limiter was merged |
| ipair_peak_a of the step from 4.5 V to 1.8 V at tt, 27 °C and VC 5.5 V against 2.7 V over the pair's resistance at VGS 5.5 V (fits) | 0.657 A against 1.598 A with the limiter and the trapezoidal rule (0.662 A with gear), 0.41 times it, below the 0.5 that the case allows; a listed miss, because the limiter holds the gate about 4.2 V above OUT1 in the first microsecond of the step, where the hand value takes 5.5 V. Before the limiter the bench gave 1.235 A |
| ipair_peak_a of the step back from 1.8 V to 4.5 V against the same hand value | 0.753 A (0.755 A with gear), 0.47 times it, below the 0.5 that the case allows; a listed miss, because the gate still rises while COM rises |
| gate_v of the step from 4.5 V to 1.8 V at tt, 27 °C and VC 5.5 V against ngspice's own measure of the gate above OUT1 on the same deck | 4.912 V from the bench with the limiter, with either method, within the 5 mV that the case allows of ngspice's measure; 7.382 V with the turn-off device alone and 7.369 V before it |

## Results

The signoff run of mux2_sky130 on the tree of the commit that merged the gate limiter (`signoff run signoff/mux2_sky130.toml`, 7 min 32 s on 8 cores, faults included) holds every row to the schematic.

| Row | Worst figure | Case | Limit | Status |
|---|---|---|---|---|
| ron | 3.198 Ω | fs, 125 °C, VC 4.5 V, rail 4.5 V | 4 Ω | met |
| ioff | 0.951 µA | sf, 125 °C, VC 5.5 V, VDD at 0 V, COM at 0 V, output at 4.5 V | 1 µA | met |
| iboot | 31.16 µA | ff, 125 °C, VC 5.5 V, rail 4.5 V | 40 µA | met |
| vsg | 5.942 V | ss, -40 °C, VC 5.5 V, rail 4.5 V | 5.0 V | missed |
| t90 | 30.46 ns | sf, 125 °C, VC 4.5 V, rail 1.8 V, SEL edge | 20 ns | missed |
| bbm | 3.182 ns | sf, -40 °C, VC 5.5 V, rail 1.8 V | at least 1 ns | met |
| soa | -0.871 V | ss, 125 °C, VC 4.5 V, rail 4.5 V, body of the limiter's bias pfet | at least 0 V | missed |
| ron_mc | 2.994 Ω | tt, 125 °C, sample 35 | 4 Ω | met |
| ioff_mc | 0.209 µA | tt, 125 °C, sample 38 | 1 µA | met |
| iboot_mc | 26.83 µA | tt, 125 °C, sample 36 | 40 µA | met |
| vsg_mc | 5.709 V | tt, -40 °C, sample 22 | 5.0 V | missed |
| t90_mc | 28.37 ns | tt, 125 °C, sample 36 | 20 ns | missed |
| bbm_mc | 4.484 ns | tt, -40 °C, sample 32 | at least 1 ns | met |
| qinj (stretch) | 12.98 pC | ff | 5 pC | missed |
| boot_charge | 53.38 pC | ff, 125 °C, VC 5.5 V, rail 4.5 V | 100 pC | met |
| rail_step_soa | -0.685 V | ss, -40 °C, VC 5.5 V, an R1 segment of the incoming driver | at least 0 V | missed |
| rail_step_gate | 5.172 V | sf, 125 °C, VC 5.5 V | 5.5 V | met |
| limiter_gate | 5.219 V | sf, 125 °C, VC 5.5 V, rail 4.5 V | 5.5 V | met |
| rail_step_current (stretch) | 0.911 A | sf, -40 °C, VC 5.5 V | 0.05 A | missed |
| unpowered_soa | -0.539 V | sf, 125 °C, VC 5.5 V, rail 4.5 V, body of a non-overlap pfet | at least 0 V | missed |

| Fault | Change | Caught by |
|---|---|---|
| no_turnoff_device | the turn-off pfet's gate tied to BOOT | boot_charge, 155.6 pC at fs, -40 °C, VC 5.5 V, rail 4.5 V |
| no_gate_limiter | the limiter's shunt cut from its stack | rail_step_gate, 7.571 V at sf, 125 °C, VC 5.5 V |
| short_limiter_burst | the lift capacitor cut to a tenth of its area | rail_step_gate, 6.416 V at fs, -40 °C, VC 5.5 V |
| halve_switch_width | the switch width and its fingers halved | ron, 6.663 Ω at fs, 125 °C, VC 4.5 V, rail 4.5 V, in a run of the faults alone (`signoff run signoff/mux2_sky130.toml --only faults`, 24 min 30 s on 8 cores) |

The missed rows stand in the pending list. The t90 of a SEL edge includes the wait until the pull-down has discharged the outgoing gate, and the EN edges alone reach 21.63 ns at sf, 125 °C, VC 4.5 V and a 1.8 V rail. The soa and vsg misses are rows 5.5, 5.6 and 5.9 of the design review. rail_step_soa is missed at its worst by an R1 segment that holds 5.68 V while the bridging capacitors pull Pn below the clamp level, as in the vsg row, and elsewhere by forward body bias (row 5.6). When VDD falls, the bodies of the non-overlap stage's pfets fall below their charged outputs, which in the schematic have no junction to follow them down.

Against the run before the turn-off device was drawn, boot_charge fell from 147.2 pC to 53.38 pC at its worst. In the signoff run of the turn-off device alone, the worst SEL t90 fell from 30.19 ns to 29.08 ns and the enable nfet's body margin, the soa row's worst device before, rose from -0.749 V to -0.363 V at fs, 125 °C, VC 4.5 V and a 4.5 V rail. The limiter then added 0.3 ns to 1.4 ns to each t90 figure in the runs of its note. The gate limiter brought the incoming gate of the rail step from 7.58 V to 5.172 V above OUT1 and the peak pair current of the step from 1.507 A to 0.911 A. qinj rose from 11.92 pC to 12.98 pC.

The tran, step and unpowered rows of the table come from the benches with gear, and the tran bench before it drove the capacitive end. The corner run of both ends with the trapezoidal rule is in section tran, and the step and unpowered runs with it in section Solver of the command benches. At its capacitive end vsg reaches 6.508 V and t90 1060 ns, the soa row stays missed at both ends, and boot_charge is met with 57.95 pC at its worst.
