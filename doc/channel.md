# SKY130 channel and mux2

## Design

The SKY130 mux2 connects COM to one of two outputs, each through a back-to-back pair of 5 V nfets whose gate is driven from BOOT, which the converter holds VC above COM. The driver holds the gate one diode drop below BOOT, limits its pfet's source-to-gate voltage with a follower clamp, turns off through a kicked turn-off pfet and carries the gate limiter. A non-overlap stage on VDD enables a channel only once the other gate has discharged. Every device is a kit device, sized from `sizes/sky130.tcl`. The mux2 has no layout yet, so signoff holds its rows to the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| COM | inout | common terminal, 50 mA with up to 100 nF (section COM load) |
| OUT0, OUT1 | inout | outputs, rails of 1.8 V to 4.5 V |
| BOOT | inout | VC of 4.5 V to 5.5 V above COM |
| EN | in | enable, VDD logic |
| SEL | in | low selects channel 0, high channel 1 |
| VDD | inout | logic supply, 3.0 V to 3.6 V |
| VSS | inout | ground |

## Driver

Sizes are W/L in µm, every res_xhigh_po is 0.35 wide, and resistances are at the typical corner. DNW marks deep n-well, and every other nfet body is on VSS.

| Cell | Device | Connection | Size | Purpose |
|---|---|---|---|---|
| pair | M1, M2 | COM and OUT to S, gates G, bodies VSS | 2200/0.5 in 22 fingers | switch |
| driver | MH | nfet, drain and gate BOOT, source and body H, DNW | 800/1 in 40 fingers | headroom |
| | MP | pfet, source H, gate P, drain G, body BOOT | 160/0.5 in 8 fingers | gate charge |
| | R1A, R1B | BOOT to P | 1 MΩ in two segments | holds P at BOOT |
| | MC1 to MC3 | diodes from BOOT to K3, bodies on sources, DNW | 1/2 each | clamp reference |
| | RKA, RKB | K3 to VSS | 6.5 MΩ in two segments | reference bias |
| | CKB, CKC | BOOT to K3, K3 to COM | 25 × 25, 30 × 30 | hold K3 |
| | CRA, CRB | across RKA and RKB | 10 × 10 each | share a fast step of K3 between the segments |
| | MF | nfet, drain BOOT, gate K3, source and body P, DNW | 80/0.5 in 4 fingers | clamp follower |
| | R2A, R2B | P to ED | 400 kΩ in two segments | divider |
| | C2A, C2B | across each R2 segment | 22 × 22 each | bridges |
| | MEA, MEB | stacked nfets, ED to VSS, gates EN | 10/0.5 each | enable path |
| | MD | nfet, G to VSS, gate ENB | 80/0.5 in 4 fingers | pull-down |
| | RHA, RHB | G to S | 1 MΩ in two segments | gate hold |
| | MT | pfet, source and body BOOT, gate Q, drain P | 16/0.5 in 2 fingers | turn-off device |
| | MQC1 to MQC3 | diodes from BOOT to Q, bodies on sources, DNW | 50/0.5 in 2 fingers each | turn-off clamp |
| | RQU, CQ | each BOOT to Q | 500 kΩ, 10 × 10 | release, bypass |
| | MK | nfet, drain Q, gate CHARGED, source EN | 4/0.5 | kick |
| limiter | xlimiter | BOOT, G, COM, OUT, P, VSS | stack 700, shunt 140, blocking 72, keeper 100/0.5, bias capacitor 10 × 10 | gate limiter |

While a channel is off, MD holds its gate at VSS, R1 holds P at BOOT and RQU holds Q at BOOT, so the follower and MT are off.

At an enable the enable path pulls ED to VSS, and the bridges carry the edge to P at once. The follower then supplies what R2 draws beyond R1's share and holds P the clamp voltage below BOOT, three reference drops plus its own gate-source voltage. MP charges the gate from H, and the gate settles one drop of MH below BOOT. As the pair closes, COM and BOOT move together, and the follower also carries the bridges' current.

At a select change the outgoing enable falls first, and the incoming one rises once the outgoing gate reads discharged (section Non-overlap stage).

At a turn-off MD discharges the gate. Until the gate reads discharged, CHARGED holds MK on, and MK, whose source is the channel's EN, now low, pulls Q onto the turn-off clamp. MT lifts P to BOOT within a few nanoseconds, so MP stops conducting into MD. Then MK lets go, and RQU returns Q to BOOT. CQ makes Q follow a fast rise of BOOT, so that MT does not fight the divider.

At power-up CKB and CKC, with CRA and CRB in series to VSS, put K3 about 0.60 VC below BOOT by the ratio of their areas, and the chain and its bias then settle it (Design review, row 10.1). The datasheet therefore requires EN to rise at least 10 µs after BOOT has reached VC (Changes to the plan, section Clamp follower and enable path on SKY130). At the first enable of a converter BOOT equals VC, so the bridges alone cannot bring P to the clamp and R2 completes it. When COM and BOOT then rise by the rail within nanoseconds, CKB and CKC carry K3 with them, and CRA and CRB share the step between the two bias segments. Without them RKA alone took it and held 5.68 V against the 5.0 V of a segment, at sf, -40 °C, VC 5.5 V and a 4.5 V rail in the signoff run on commit 3421a24.

Without VDD, MD, MK and the enable path are off. R1 holds P at BOOT against the leakage of the stacked enable path, and the gate hold ties G to S, so the pair stays off.

When SEL selects a lower rail while a capacitor holds COM, the gate limiter, a diode stack from the gate to OUTn through a shunt referred to COM by its reference nfet MR, holds the incoming gate within the gate limit. Its bias pfet takes its gate from P, so it draws from BOOT only while its channel is on (the note Gate limiter of the SKY130 driver).

## Non-overlap stage

EN0 is EN and not SEL and "gate 1 discharged", and EN1 is EN and SEL and "gate 0 discharged", each a three-input NAND that gives ENB and an inverter that gives EN. A disable is immediate, and an enable waits for the other gate. Each gate is sensed through an nfet of 1 µm whose gate sits at VDD, so a detector inverter sees at most VDD less a threshold. The detector's nfet is four times its pfet, which puts its threshold below VDD/2. A further inverter gives CHARGED0 and CHARGED1. The logic nfets are 2 µm and the pfets 3 µm, all of L 0.5 µm.

## COM load

The COM load of the mux2 is 50 mA with a capacitance on COM from none to a maximum of 100 nF. The tran bench runs both ends at every corner and combination, 100 Ω alone and 100 Ω with 100 nF. Each phase starts from a settled COM and ends once COM has settled. bbm is read at the end without capacitance only, because a capacitor's time constant would hide a break of 1 ns.

The tran bench holds both outputs at one rail, so COM does not move at a select while a capacitor holds it. A select to a lower rail while capacitance holds COM is a rail step, which the step bench makes at both of its ends (section Benches).

## Hand calculation

The figures come from the committed fits through `bss::fit` with the sizes of record at commit 5fc80f3, worked out as in tests/dc.test, with each resistor at the corner's resistor extreme. The clamp scales the fitted diode by W over L, which leaves out narrow-width and short-channel effects (Design review, row 10.4).

### Switch width

The pair's VGS is VC less the drop of MH at the gate hold's current. At the worst case, fs, 125 °C, VC 4.5 V and a 4.5 V rail, the hold of 0.85 MΩ carries 4.71 µA, MH drops 0.498 V and VGS is 4.002 V. Ron·W there is 3341 Ω·µm, so two devices of 2200 µm give 3.038 Ω against the specification's 4 Ω. At ss, 125 °C the same case gives 3.008 Ω.

The highest settled gate is 5.162 V above COM at sf, 125 °C and VC 5.5 V. With 50 mA the output lies 0.119 V lower, so the gate stands at most 5.280 V above the lower terminal, inside the specification's gate limit of 5.5 V without the limiter's help.

### Clamp

With BOOT at 10 V the settled clamp runs from 2.980 V at sf, 125 °C to 4.293 V at fs, -40 °C, where the reference carries 1.20 µA and the follower 11.7 µA. The specification's 5.0 V for vsg sets the ceiling, and an enable adds the follower's overdrive. A fourth reference diode would give 5.328 V at fs, -40 °C, so N is 3.

### Turn-off device

The kick lasts until the outgoing gate reads discharged, so the turn-off clamp must hold Q for as long as a slow gate takes. With MK held on, its gate at 3.6 V, its source at 0 V and BOOT at 10 V, MK draws 1.43 mA to 2.27 mA through three diodes of W 50 µm and L 0.5 µm, which hold BOOT less Q at 3.536 V (sf, 125 °C) to 4.203 V (fs, -40 °C), inside the 5.0 V of RQU and CQ and the 5.5 V of MT. MT then sources 2.63 mA to 4.71 mA into P by the driver fit, and RQU draws at most 9.89 µA, at fs, -40 °C. `tclsh doc/kick_hand.tcl` prints these figures from operating points of the clamp and MK and from the fits.

### Divider and gate hold

With one channel on, BOOT supplies R2, the gate hold, both reference chains and the limiter, whose bias is the clamp less 1.0 V over 5 MΩ, mirrored into the shunt at 140 over 250. Currents are in µA at VC 5.5 V and a 4.5 V rail.

| Case | Clamp | R2 | Hold | References | Limiter | BOOT |
|---|---|---|---|---|---|---|
| ff, -40 °C | 3.860 V | 18.06 | 5.63 | 2.52 | 1.05 | 27.26 |
| fs, -40 °C | 4.293 V | 16.79 | 5.50 | 2.40 | 1.21 | 25.90 |
| tt, 27 °C | 3.701 V | 15.74 | 4.89 | 2.17 | 0.84 | 23.64 |
| ff, 125 °C | 3.284 V | 19.76 | 6.00 | 2.64 | 0.84 | 29.24 |

The highest sum lies 10.76 µA inside the specification's 40 µA for iboot. The sum holds with no current through the pair. With 50 mA from COM into OUTn, COM stands above OUTn and the limiter's shunt adds to the BOOT current (the note Gate limiter of the SKY130 driver, section Results, limiter_load_ua). ngspice applies no temperature coefficient to the res_xhigh_po body, so silicon draws more at 125 °C (Design review, row 10.3). At ss, 125 °C, VC 4.5 V and a 4.5 V rail the sum is 18.12 µA.

No resistor segment reaches 5.0 V in a settled state. R2 holds at most 3.51 V and the reference bias 3.78 V per segment, both at sf, 125 °C with BOOT at 10 V. At the first enable, with BOOT equal to VC, R1 and R2 give BOOT less P of VC / 1.4, 3.214 V at VC 4.5 V, or the clamp where it is lower.

## Benches

### dc

`benches/dc.tcl KIT` is a signoff command bench that runs the deck `benches/dc.spice` on the netlist in SIGNOFF_NETLIST. The deck settles one copy of mux2 for each case in one transient of 10 ms from uic, with every source rising as an exponential of 150 ns and no ceiling on the time step, so that the step grows to milliseconds once the copies have settled. Four copies carry 50 mA from 3 µs, one for each channel and direction, and give ron_ohm. Two held copies give iboot_ua and sixteen give the 24 ioff_ua figures, over COM at 0 V or the highest rail, the off output at either rail, and VDD present or absent. Each figure is read at 10 ms and again at 5 ms, and the bench stops when a figure moved by more than 0.01 % (ron_ohm), 1 nA (iboot_ua) or 0.5 nA (ioff_ua) between the two readings. The copies keep the names and order of the earlier bench, because a mismatch sample draws its numbers for the devices in the order of expansion. Operating points are avoided, because the res_xhigh_po body has a negative resistance far outside its range, and an operating point of all the copies took more Newton iterations than the whole transient. The note CI time, section dc bench, gives the run time and the comparison with the earlier bench.

### qinj

`benches/qinj.spice` holds COM at the rail, lets channel 0 charge 1 nF on OUT0, drops EN at 200 ns and prints C·ΔV of OUT0 from 190 ns to 1.2 µs, at each corner's own supplies.

### tran

`benches/tran.tcl KIT` is a signoff command bench. It flattens the netlist in SIGNOFF_NETLIST, finds the channels by topology and stops on an unknown device or a failed measurement. BOOT sits VC above COM, OUT0 and OUT1 are held at the rail, and every source rises in the first microsecond. Its sequence states the datasheet condition as "EN rises 11 us after the supplies, once the driver's clamp reference has settled, as the datasheet requires."

At the capacitive end the bench's switch `bprecharge`, 1 Ω from COM to OUT0 driven by `vprecharge`, holds COM at the rail until 2 ns before EN rises, because an enable into a discharged capacitor is a rail step. The switch `blowside`, 1 Ω from COM to VSS, closes 100 ns after EN falls, as the converter's low-side switch does.

| Event | 100 Ω | 100 Ω and 100 nF |
|---|---|---|
| EN rises | 12.0 µs | 12.0 µs |
| 50 mA into OUT0, back, off | 12.2, 12.3, 12.4 µs | 15.5, 17.0, 18.5 µs |
| SEL rises | 12.5 µs | 20.0 µs |
| 50 mA into OUT1, back, off | 12.7, 12.8, 12.9 µs | 23.5, 25.0, 26.5 µs |
| SEL falls | 13.0 µs | 28.0 µs |
| EN falls | 13.3 µs | 29.0 µs |
| end | 13.6 µs | 30.5 µs |

Over the last 50 ns of each phase, or 500 ns at the capacitive end, COM must stay within 1 % of the rail of its value at the end of the phase, and after EN falls within 1 % of 0 V. Otherwise the bench stops and prints nothing.

| Figure | Measurement |
|---|---|
| vsg_v | peak of BOOT less Pn of each driver from 11.5 µs on |
| t90_ns | EN or SEL at VDD/2 to the incoming gate at 90 % of its swing, three edges |
| bbm_ns | outgoing to incoming current, each through 10 %, both SEL edges, 100 Ω only |
| qboot_pc | BOOT charge from each SEL edge to the next edge or 200 ns |
| soa_margin_v | least margin of any device from 11.5 µs on |
| soa_terminal_margin_v | the same over every limit but the body junctions |

### step

`benches/step.tcl KIT` holds OUT0 at 4.5 V and OUT1 at 1.8 V and moves COM between them with SEL, in one ngspice run at each of two ends. At the held end 1 µF alone holds COM, SEL rises at 25 µs and falls at 55 µs, and each step must settle within 1 % of the new rail. At the loaded end COM carries 100 nF and 90 Ω, which draws 50 mA at the highest rail, SEL rises at 12 µs and falls at 22 µs, and over the last 500 ns of each step COM must stay within 1 % of the rail of its value at the end. For each step it prints soa_margin_v, soa_terminal_margin_v, gate_v, the incoming gate above the lower of COM and its output, and ipair_peak_a. At the loaded end it also prints t90_ns, from SEL at VDD/2 to the incoming gate above its lower channel terminal at 90 % of its swing, read from 5 ns before the edge to 10 ns before the next one.

### limiter

`benches/limiter.spice` raises COM above the enabled OUT0 at 50 mV/µs by up to 2.5 V and prints limiter_gate_v, the highest gate above OUT0. It sets the gear method itself.

### unpowered

`benches/unpowered.tcl KIT` turns channel 0 on with 100 Ω on COM, lets VDD and EN fall in 100 ns at 3 µs, runs 50 µs more and prints soa_margin_v from that fall.

### Solver of the command benches

Every bench uses the trapezoidal rule damped by xmu 0.45 and the KLU solver, which the configuration sets for every run. The tran, step and unpowered benches start from uic with a first step of 1 ns and a step limit of 5 ns in the tran bench and at the loaded end of the step bench and 20 ns in the others, and the dc deck has no step limit and a truncation tolerance of 20. Gear stopped wider drivers on a time step too small (Design review, row 9.2), and the plain rule rang in one mismatch sample after a step of the forced current. With the damping that ringing died away, in a comparison run on the driver before the follower clamp.

## Safe-operating-area rule

The source of an nfet is its lower channel terminal and that of a pfet its higher one. The kit table limits vgs, vgd and vds in magnitude and the body to source with its sign.

| Device | vgs, vgd, vds | Body to source | Other |
|---|---|---|---|
| nfet_g5v0d10v5 | 5.5, 11.0, 11.0 V | -5.5 to 0 V | |
| pfet_g5v0d10v5 | 5.5, 11.0, 11.0 V | 0 to 5.5 V | |
| res_xhigh_po | | | 5.0 V, 500 µA per µm |
| cap_mim_m3_1 | | | 5.0 V, the project's choice |

The figures come from the SkyWater SKY130 PDK documentation, Device Details. No document on this machine limits the MiM capacitor.

## Checks

tests/dc.test runs the dc bench at ss, 125 °C, VC 4.5 V and a 4.5 V rail. tests/tran_run.test runs the tran bench at tt, 27 °C and VC 4.5 V, and the step and unpowered benches at VC 5.5 V.

| Case | Check |
|---|---|
| dc-ron-hand, dc-iboot-hand | within 10 % of 3.008 Ω and 15 % of 18.12 µA |
| dc-ioff-hand | 0.4 to 1 times one device's leakage, 0.181 µA |
| tran-run-figures | each end prints its figures, bbm only without capacitance |
| tran-run-t90-hand | 1 to 2 times a constant-current estimate |
| tran-run-soa-print, tran-run-terminal-print | each margin within 5 mV of ngspice's printed terminals |
| step-run-t90-print | t90 of the loaded step within 0.5 ns of ngspice's own measure |
| tran-run-overlap, tran-run-unsettled | negative bbm without the wait, a stop with weak switches |
| limiter-keeper-dip | REF stays above COM less 1.95 V with the keeper, and not with its length doubled or without it |
| step-run-current-hand, step-run-current-hand-rising | 0.5 to 1 times 2.7 V over the pair at VGS 5.5 V |
| unpowered-com-step | below the specification's 1 µA for ioff into each output after a COM step without VDD |

Four cases fail on the present driver and stand in the pending list as listed misses, with the figures of a run of tests/tran_run.test on the tree of commit c92e453. tran-run-t90-hand reads 6.05 ns, 2.18 times the estimate, which leaves out the enable path's delay. The falling and rising steps read 0.37 and 0.49 times their hand value. unpowered-com-step passes up to 55.6 mA into OUT0, because without VDD an off channel's Pn follows BOOT only through R1 (Design review, row 7.2). In single runs of the tran bench at the case of limiter-keeper-dip on copies of the netlist of commit c8a9533, REF fell 1.66 V and 1.85 V below COM with the keeper, 2.11 V and 2.38 V with its length doubled, and 4.94 V and 4.93 V without it.

## Results

All figures come from `signoff run signoff/mux2_sky130.toml` on the tree of commit 7aecc6b, with the turn-off clamp of W 50 µm and L 0.5 µm and the limiter's bias capacitor CB. It took 19 min 21 s on 8 cores, the spec group 774 s and the faults 380 s. A step run took 6.8 s of ngspice on average at the held end and 9.6 s at the loaded end, at most 9.3 s and 12.1 s. Limits are the specification's, and the rows below pair_ron are the project's own.

| Row | Figure | Limit | Margin | Case |
|---|---|---|---|---|
| ron | 3.086 Ω | ≤ 4 Ω | 0.914 Ω | fs, 125 °C, VC 4.5 V, rail 4.5 V |
| ron_mc | 2.901 Ω | ≤ 4 Ω | 1.099 Ω | tt, 125 °C, sample 30 |
| vsg | 4.816 V | ≤ 5.0 V | 0.184 V | fs, -40 °C, VC 5.5 V, rail 4.5 V |
| vsg_mc | 4.450 V | ≤ 5.0 V | 0.550 V | tt, -40 °C, sample 39 |
| t90 | 17.44 ns | ≤ 20 ns | 2.56 ns | sf, 125 °C, VC 5.5 V, rail 1.8 V, met with both outputs at one rail; missed at a select to a lower rail while capacitance holds COM, where the limiter holds the gate about three diode drops above OUTn until COM has discharged (row rail_step_t90) |
| t90_mc | 12.85 ns | ≤ 20 ns | 7.15 ns | tt, 125 °C, VC 4.5 V, rail 1.8 V, sample 39 |
| bbm | 1.947 ns | ≥ 1 ns | 0.947 ns | ff, -40 °C, VC 5.5 V, rail 1.8 V |
| bbm_mc | 2.586 ns | ≥ 1 ns | 1.586 ns | tt, -40 °C, sample 38 |
| ioff | 0.879 µA | ≤ 1 µA | 0.121 µA | sf, 125 °C, VC 5.5 V, rail 4.5 V, VDD at 0 V |
| ioff_mc | 0.208 µA | ≤ 1 µA | 0.792 µA | tt, 125 °C, sample 3 |
| iboot | 31.06 µA | ≤ 40 µA | 8.94 µA | ff, 125 °C, VC 5.5 V, rail 4.5 V, read with no current through the pair; 50 mA from COM into OUTn raises it |
| iboot_mc | 26.34 µA | ≤ 40 µA | 13.66 µA | tt, 125 °C, sample 34, read in the same way |
| soa | -0.920 V | ≥ 0 V | missed by 0.920 V | fs, 125 °C, VC 5.5 V, rail 1.8 V, 100 Ω, the limiter reference MR of channel 1, 3.4 ns after SEL falls, and -0.663 V with 100 nF |
| pair_ron | 3.327 Ω | ≤ 4 Ω | 0.673 Ω | the extracted pair alone, ss, 125 °C, VC 4.5 V, rail 4.5 V |
| soa_terminals | 0.266 V | ≥ 0 V | 0.266 V | sf, 125 °C, VC 5.5 V, rail 1.8 V, 100 nF, the settled gate of channel 1 over its output |
| boot_charge | 75.59 pC | ≤ 100 pC | 24.41 pC | sf, 125 °C, VC 5.5 V, rail 4.5 V, met with both outputs at one rail; missed at a select to a lower rail while capacitance holds COM, where the limiter's stack carries MP's current from BOOT until COM has discharged |
| limiter_gate | 5.280 V | ≤ 5.5 V | 0.220 V | sf, 125 °C, VC 5.5 V, rail 1.8 V |
| rail_step_gate | 5.232 V | ≤ 5.5 V | 0.268 V | sf, 125 °C, VC 5.5 V, 1 µF |
| rail_step_t90 | 620.97 ns | ≤ 20 ns | missed by 600.97 ns | sf, 125 °C, VC 4.5 V, the select to the lower rail, 8 of 40 values missed; the select to the higher rail takes at most 15.18 ns |
| rail_step_soa_terminals | 0.268 V | ≥ 0 V | 0.268 V | sf, 125 °C, VC 5.5 V, 1 µF, the settled gate of channel 1 over its output |
| rail_step_soa | -0.663 V | ≥ 0 V | missed by 0.663 V | sf, 125 °C, VC 5.5 V, 100 nF and 90 Ω, limiter stack MD1 of channel 0, 5.9 ns after SEL rises, and -0.656 V with 1 µF |
| unpowered_soa | -0.612 V | ≥ 0 V | missed by 0.612 V | sf, 125 °C, VC 5.5 V, rail 1.8 V, non-overlap pfet MPA1, 0.1 µs after VDD falls |
| qinj, stretch | 15.35 pC | ≤ 5 pC | missed by 10.35 pC | ff |
| rail_step_current, stretch | 0.931 A | ≤ 0.05 A | missed by 0.881 A | sf, -40 °C, VC 5.5 V |

Over the tran and step runs BOOT less Q reaches at most 3.60 V and BOOT less BS 3.27 V, both at fs, -40 °C and VC 5.5 V, inside the 5.0 V of RQU, CQ and RB (a listing of the run's data files by a script outside the project, not kept). The least item of both rows without the body junctions is the pair's settled gate over its output, MT, RQU, CQ and RB lie further inside their limits, and MI is no longer the least device of any run.

The three body rows stay missed and stand in the pending list. Their analysis and attempts are in the note Body placement of the SKY130 mux2. rail_step_t90 stays missed as out of reach, with its analysis and attempts in the note Gate limiter of the SKY130 driver, section Hold level at a rail step.

| Fault | Change | Caught by |
|---|---|---|
| no_turnoff_device | MT's gate on BOOT | boot_charge, 2511 pC against 100 pC |
| no_gate_limiter | the limiter's shunt drain cut | rail_step_gate, 7.690 V against 5.5 V |
| short_limiter_burst | the lift capacitor cut to a tenth | not caught, rail_step_gate 5.246 V against 5.5 V |
| halve_switch_width | switch width and fingers halved | ron, 6.402 Ω against 4 Ω |

short_limiter_burst was caught at 5.542 V with the keeper of W 10 µm and L 1 µm (signoff run on commit 687db1c). The wide keeper holds REF so close to COM that a tenth of the lift keeps the gate within 14 mV of the clean figure in the run of record. The keeper is not narrowed to have the fault caught, and the fault stands in the pending list.

Two size draws of issue 19 were rerun on the driver of commit 3421a24. With w_driver_um halved, a single run of the tran bench at sf, 125 °C, VC 5.5 V and a 1.8 V rail on a copy of that netlist read t90 24.84 ns, which the t90 row catches. No row reads REF, so the keeper's length doubled is caught by the case limiter-keeper-dip of tests/tran_run.test (section Checks).

## Earlier attempts

| Attempt | Branch or commit, run | Outcome |
|---|---|---|
| turn-off latch and comparator limiter | limiter-attempt-1, its signoff run | missed ron and iboot, not merged |
| turn-off latch alone | signoff sim of dc and tran at fs and ff, branch not recorded | a sample read 8.47 Ω, not merged |
| turn-off kick timed by the non-overlap stage | the signoff run of the commit that drew it | boot_charge 51.85 pC against 147.2 pC before, merged |
| turn-off device holding Pn without VDD | turnoff-hold, its signoff run | missed ioff and iboot, not kept |
| gate limiter, third attempt | limiter-attempt-3, bench runs before the merge | merged |
| limiter keeper of W 10 µm and L 1 µm | driver-19 at 687db1c, its signoff run | soa -1.054 V and rail_step_soa -0.994 V, widened in 3421a24 |
| four clamp diodes across R1 | main at 0c7d147, signoff run of the limiter merge | vsg 5.942 V and t90 30.46 ns, replaced in 5af629b |
| body placement of the non-overlap wells, NAND keepers, R1 from the headroom node, enable keeper and pull-down | soa-bodies at 8ba5684, signoff runs of tran, step and unpowered | met no soa row, t90 1.1 ns higher, not merged |
