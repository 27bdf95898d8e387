# Gate limiter of the SKY130 driver

The gate limiter keeps each switch gate Gn of the SKY130 mux2 within the specification's gate limit of 5.5 V above the lower of COM and OUTn while a rail step discharges COM into a lower rail. It is the cell `limiter` of each driver, built from kit devices only. This note describes it as the tree of commit 7aecc6b draws it, whose limiter is that of commit 3421a24 with the bias capacitor CB of commit 43e974c. The driver is described in the note SKY130 channel and mux2, and the bodies of the limiter's devices in the note Body placement of the SKY130 mux2.

## Design

The limiter is a stack of three diode-connected nfets from Gn towards OUTn, in series with a shunt nfet MS and a blocking nfet MB. The shunt's gate is a reference node REF, which a reference diode MR of the same kind holds one weak-inversion gate drive above COM. The shunt current therefore grows exponentially with the mismatch of COM over OUTn. While COM stands far above OUTn the stack holds Gn about three diode drops above OUTn, and with COM equal to OUTn the gate settles where the driver puts it.

No comparator decides when the limiter acts, so it needs no offset window and no response time of its own. Between the two ends the shunt's exponential law meets the diode law of the driver's headroom device MH, and the gate stands on a plateau that is nearly flat in the mismatch and tracks process and temperature. The plateau is the limiter's set point. Changes to the plan, section Gate limiter on SKY130, gives the ways in which this departs from the plan's limiter.

### Ports

| Port | Direction | Connection in the driver |
|---|---|---|
| BOOT | inout | BOOT |
| G | inout | G, the switch gate Gn |
| COM | inout | COM |
| OUT | inout | OUT, the channel's output OUTn |
| PN | in | P, the gate Pn of the driver pfet MP |
| VSS | inout | VSS |

### Devices

| Device | Kind | Connection | Body | W | L |
|---|---|---|---|---|---|
| MR, reference | nfet_g5v0d10v5 | drain and gate on REF, source COM | VSS | 250 in 10 fingers | 1 |
| MK, keeper | nfet_g5v0d10v5 | drain and gate on COM, source REF | VSS | 100 in 5 fingers | 0.5 |
| RB, bias resistor | res_xhigh_po | BOOT to BS, one segment, 5 MΩ at the typical corner | substrate | 0.35 | 678.05 |
| CB, bias capacitor | cap_mim_m3_1 | BOOT to BS | none | 10 | 10 |
| MI, bias pfet | pfet_g5v0d10v5 | source BS, gate PN, drain REF | BS, in its own n-well | 1 | 1 |
| CL, lift capacitor | cap_mim_m3_1 | G to REF | none | 22.5 | 22.5 |
| MD1 to MD3, stack | nfet_g5v0d10v5 | diode-connected from G through K1 and K2 to K3 | each on its own source, in deep n-well | 700 in 28 fingers each | 0.5 |
| MS, shunt | nfet_g5v0d10v5 | drain K3, gate REF, source KB | VSS | 140 in 7 fingers | 1 |
| MB, blocking | nfet_g5v0d10v5 | drain KB, gate G, source OUT | VSS | 72 in 3 fingers | 0.5 |

Widths and lengths are in µm. The sizes are in `sizes/sky130.tcl` under the names `*_limiter_*`, and `xschem/sky130/limiter.sch` draws the cell. K1 to K3 are nodes of the limiter cell, not the driver's clamp nodes of the same names.

## Settled on state

While the channel is on, the driver's follower clamp holds Pn the clamp voltage below BOOT. BS sits one gate drive of MI above Pn, so RB carries the clamp voltage less that drive into REF, and MR carries it on into COM. MR holds REF one gate drive above COM. MS has the same gate drive over its source KB, which MB ties to OUTn while the gate is high. With COM equal to OUTn, MS carries the bias times the width ratio of MS to MR, 140 over 250, through the stack from Gn, and BOOT supplies it through MH and MP.

The limiter's standing current from BOOT is the bias plus the shunt current (section Hand calculation). It counts in iboot.

Load current through the pair lifts COM above OUTn by the pair's drop, 0.16 V at 50 mA at ff and 125 °C. MS then carries more current, and the gate falls by the rise of MH's drop at that current.

## Rail step

When SEL selects the lower rail while capacitance holds COM, COM stands up to 2.7 V above the incoming OUTn. MS is then fully on, and the stack holds Gn about three diode drops above OUTn while MP pours its full current into it. The pair conducts and COM discharges into OUTn. As COM approaches OUTn, MS weakens, and the gate rises onto the plateau and then to its settled level. The step bench makes this edge with 1 µF alone on COM and with 100 nF and 90 Ω.

The limiter does not withhold the driver, so MP conducts into the stack from BOOT until COM has come within a few hundred millivolts of OUTn. The incoming gate therefore reaches 90 % of its settled swing only then, and the row rail_step_t90 is missed (section Hold level at a rail step). The row boot_charge, which the tran bench reads with both outputs at one rail, does not see the charge that the stack carries. Only the stretch row rail_step_current judges the pair's peak current, and no document of the kit limits it.

The step in the other direction needs no limiting. OUTn then lies above COM, MS is off, and Gn is referred to BOOT, which stands VC above COM, the lower terminal. For the same reason the limiter has no shunt to COM.

## Hold level at a rail step

At a select to the lower rail the stack's level over OUTn must lie above 90 % of the incoming gate's settled swing, for the specification's 20 ns of t90, and below the gate limit of 5.5 V, for the row rail_step_gate. At VC 5.5 V and a 1.8 V rail the settled gate stands up to 5.162 V above COM (section Hand calculation, sf, 125 °C), so the 90 % level lies up to about 4.47 V above OUT1, 0.9 × (1.8 V + 5.162 V) less 1.8 V, and the window is about 1.0 V wide. The stack carries MP's full current, 3.61 mA to 23.73 mA in the hand calculation, which is highest when cold, so its level is highest when cold. The settled gate and its 90 % level rise with temperature (the same table, fs, from 4.675 V at -40 °C to 4.986 V at 125 °C). The lowest hold level and the highest 90 % level therefore both occur at sf, 125 °C, and the highest hold level occurs at -40 °C.

Three recorded attempts moved the hold level by the number of diodes, their kind and size, and the driver's current. Each ran `signoff sim signoff/mux2_sky130.toml step --schematic --samples 0` on its branch, whose first commit makes the change on commit 43e974c. On the branches of attempts 2 and 3 a second commit lets the benches find the driver pfet beside a stack of pfets.

| Attempt | Branch and commit | Change | rail_step_t90 | rail_step_gate |
|---|---|---|---|---|
| 1 | t90-attempt-1, e564ad6 | a fourth nfet diode of W 700 µm and L 0.5 µm | 433.6 ns at sf, 125 °C, VC 5.5 V, 1 of 40 values missed | 5.765 V at fs, -40 °C, VC 5.5 V, 2 of 80 values missed |
| 2 | t90-attempt-2, cc0f883 | three pfet diodes of W 700 µm and L 0.6 µm, each body on its source | 304.0 ns at sf, 125 °C, VC 5.5 V, 1 of 40 | 5.667 V at fs, -40 °C, VC 5.5 V, 5 of 80 |
| 3 | t90-attempt-3, 4ea9795 | three pfet diodes of W 1000 µm and L 1 µm, and the headroom device at W 300 µm | 372.3 ns at sf, 125 °C, VC 5.5 V, 1 of 40 | 5.567 V at ss, -40 °C, VC 5.5 V, 3 of 80 |

Each attempt left the hold level below the 90 % level at sf, 125 °C and VC 5.5 V, while in the same set of runs the gate passed 5.5 V at -40 °C and VC 5.5 V. The spread of a diode stack's level over the corners is therefore wider than the window, and the drawn limiter, with the lowest gate peaks, is kept. A level that tracks the settled gate would have to be referred to VC, which exists only between BOOT and COM, and a current that carried it to OUTn while the channel is off would count in ioff. The row rail_step_t90 stays printed as missed and carries these three records as out of reach in the configuration. This conclusion is an analysis of the runs named here, not a run of its own.

## Turn-on and turn-off

At turn-on the gate rises from VSS within a few nanoseconds, and CL lifts REF with it, so that MS is strong before the gate passes the gate limit. REF then relaxes through MR to its standing level. The charge that CL moves comes from the gate, not from BOOT, and it takes the place of the plan's timed burst of bias after each enable edge.

When COM and BOOT rise by the rail within nanoseconds, as at an enable with no capacitance on COM, CB carries BS up with BOOT. Without it BS followed only through RB, which then held up to 5.52 V against the 5.0 V of a segment (signoff sim of the tran bench on the schematic of the tree of commit abe7c84, fs, 125 °C, VC 5.5 V, a 4.5 V rail), and REF, lifted by CL, passed BS (the run on commit c8a9533, the note Body placement of the SKY130 mux2, section Remaining items).

At each turn-off the falling gate pushes REF down through CL, and MK catches it below COM.

## Keeper and lift

MK is a diode from COM to REF. It holds REF near COM after each turn-off and while the channel is off, so that REF does not stand far below COM when the next turn-on or rail step begins. No row reads REF. The case limiter-keeper-dip of `tests/tran_run.test` checks that REF stays within 1.95 V below COM at both ends of the COM load, and that it does not on copies of the netlist with the keeper's length doubled or without the keeper. Section Results gives the dips of REF with each keeper.

The keeper was widened from W 10 µm, L 1 µm to W 100 µm, L 0.5 µm in commit 3421a24. The wide keeper holds REF close enough to COM that the lift has less to do. In the run of record the fault short_limiter_burst, which cuts CL to a tenth of its area, moved the incoming gate of the rail step by only 14 mV, and the row rail_step_gate no longer catches it. The fault stands in the pending list. The keeper was not narrowed to have the fault caught.

The lift is still needed. With the wide keeper and without CL the incoming gate of the rail step passes the gate limit (section Results).

## Off state and VDD absent

While the channel is off, the pull-down holds Gn at VSS, or the gate hold ties it to S when VDD is absent. MB is then off and blocks the path from OUTn into the stack. The stack's bodies sit on their own sources, so without MB their junctions would conduct from OUTn back into Gn whenever MS is on. The first prototype of the third attempt had no MB and drew 740 µA from OUT1 with channel 1 off at ff and -40 °C (step bench, prototype a1 on the branch limiter-attempt-3).

MI's gate is Pn, which sits at BOOT while the channel is off, held by the turn-off device and then by R1, and by R1 alone while VDD is absent. MI is then off and RB carries nothing. MK carries only the leakage of REF. The limiter therefore draws nothing while its channel is off or VDD is absent, apart from junction leakage.

## Hand calculation

`tclsh doc/limiter_hand.tcl` prints the operating point at ten corner and temperature pairs, each at both ends of VC with a 4.5 V rail, from the committed fits and sizes. The settled gate is VC less MH's drop at the gate hold current. The bias is the clamp voltage less MI's gate drive, over RB. MI's drive is read from the driver fit, which starts at 1.0 V, so a smaller drive reads as 1.0 V and the bias is then a lower bound. The shunt current is the bias times 140 over 250. The plateau is the settled gate plus the fitted diode's rise per decade times log10 of the hold current over the shunt current. The column at 0.16 V gives the shunt current at that mismatch. The stack level is three fitted diodes at MP's full current, at most 100 µA per fitted unit. The shunt's body effect is left out.

The table below was printed by that script on the tree of commit 8d3a22c.

| Corner | Temp | VC | Clamp | Settled gate | Bias | Shunt | Plateau | At 0.16 V | MP current | Stack |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 125 °C | 5.5 V | 3.284 V | 5.098 V | 0.537 µA | 0.301 µA | 5.317 V | 2.69 µA | 8.69 mA | 3.753 V |
| sf | 125 °C | 5.5 V | 2.980 V | 5.162 V | 0.344 µA | 0.193 µA | 5.393 V | 1.70 µA | 4.12 mA | 3.036 V |
| fs | 125 °C | 5.5 V | 3.720 V | 4.986 V | 0.640 µA | 0.358 µA | 5.190 V | 3.19 µA | 12.17 mA | 4.498 V |
| fs | -40 °C | 5.5 V | 4.293 V | 4.675 V | 0.772 µA | 0.432 µA | 4.784 V | 17.90 µA | 23.73 mA | 4.449 V |
| sf | 125 °C | 4.5 V | 2.920 V | 4.177 V | 0.334 µA | 0.187 µA | 4.396 V | 1.64 µA | 3.61 mA | 2.943 V |

The sf, 125 °C, VC 5.5 V row holds the highest plateau. The standing current runs from 0.521 µA at sf, 125 °C and VC 4.5 V to 1.204 µA at fs, -40 °C and VC 5.5 V. With a 4.5 V rail and VC 5.5 V, the limiter bench of the run of record (section Results) reads 0.124 V below the hand plateau at sf, 125 °C, 0.066 V below it at ff, 125 °C and 0.019 V above it at fs, 125 °C.

## Results

The run of record is `signoff run signoff/mux2_sky130.toml` on the tree of commit 7aecc6b, whose limiter adds CB to that of commit 3421a24. The tran and step benches integrate with the trapezoidal rule damped by xmu 0.45, and the limiter deck sets the gear method itself. Limits are the specification's, and figures are read from the logs of that run unless the last column names another.

| Figure | Value | Case | Limit | Run |
|---|---|---|---|---|
| limiter_gate | 5.280 V | sf, 125 °C, VC 5.5 V, rail 1.8 V | at most 5.5 V | limiter bench |
| rail_step_gate | 5.232 V | sf, 125 °C, VC 5.5 V, 1 µF | at most 5.5 V | step bench |
| rail_step_t90 | 620.97 ns | sf, 125 °C, VC 4.5 V, 100 nF and 90 Ω, the select to the lower rail | at most 20 ns, missed | step bench |
| limiter_drop_v, the gate's fall below its settled level plus a mismatch of 0.16 V | 0.108 V at most | fs, -40 °C, VC 4.5 V, rail 1.8 V | no row | limiter bench |
| limiter_load_ua, the BOOT current added at that mismatch | 60.71 µA at most | fs, -40 °C, VC 5.5 V, rail 4.5 V | no row | limiter bench |
| rail_step_current, stretch | 0.931 A | sf, -40 °C, VC 5.5 V | at most 0.05 A, missed | step bench |
| soa | -0.920 V | fs, 125 °C, VC 5.5 V, rail 1.8 V, body of MR of channel 1, 100 Ω on COM, 3.4 ns after SEL falls | at least 0 V, missed | tran bench |
| the same at the capacitive end | -0.663 V | sf, 125 °C, VC 5.5 V, rail 4.5 V, body of MD3 of channel 0, 100 Ω and 100 nF on COM, 5.9 ns after SEL rises | at least 0 V, missed | tran bench |
| rail_step_soa | -0.663 V | sf, 125 °C, VC 5.5 V, body of MD1 of channel 0, 100 nF and 90 Ω on COM, 5.9 ns after SEL rises, and -0.656 V on MD3 with 1 µF | at least 0 V, missed | step bench |
| unpowered_soa | -0.612 V | sf, 125 °C, VC 5.5 V, rail 1.8 V, body of the non-overlap pfet MPA1, 0.1 µs after VDD falls | at least 0 V, missed | unpowered bench |
| REF below COM, resistive and capacitive end | 1.66 V and 1.85 V | tt, 27 °C, VC 4.5 V, rail 4.5 V | no row | single runs of the tran bench on copies of the netlist of commit c8a9533 |
| the same with the keeper's length doubled | 2.11 V and 2.38 V | the same | no row | the same |
| the same without the keeper | 4.94 V and 4.93 V | the same | no row | the same |
| the same with the keeper of W 10 µm, L 1 µm | 3.48 V and 3.80 V | the same | no row | runs of limiter-keeper-dip at commit 687db1c |
| rail_step_gate with the wide keeper and without CL | 6.34 V | fs, -40 °C, VC 5.5 V | at most 5.5 V | a single run of the step bench on a copy of the netlist of commit 3421a24 |

The previous signoff run, on the tree of commit 687db1c with the keeper of W 10 µm and L 1 µm, gave the same limiter_gate, rail_step_gate and unpowered_soa. Its soa was -1.054 V at sf, 125 °C, VC 5.5 V and a 1.8 V rail, on MR of channel 0 3.8 ns after EN falls, and its rail_step_soa -0.994 V at sf, 125 °C and VC 5.5 V, on MR of channel 1. With the wide keeper MR is no longer the least device of the step bench, and at the case of that soa figure the tran bench read -0.766 V on MR of channel 0 in the run on commit 3421a24 and -0.758 V in the run on commit c8a9533.

The safe-operating-area rows stay missed. The note Body placement of the SKY130 mux2 gives their causes and why no body placement meets them.

| Fault | Change | Result in the run of record |
|---|---|---|
| no_gate_limiter | MS's drain moved to a net of its own | caught by rail_step_gate, 7.690 V at sf, 125 °C, VC 5.5 V |
| short_limiter_burst | CL cut to a tenth of its area, 7.115 µm square | not caught, 5.246 V against 5.232 V without the fault at sf, 125 °C, VC 5.5 V, and caught at 5.542 V in the run of commit 687db1c |

## Checks

`tests/limiter_run.test` runs the limiter bench at ff, 125 °C, VC 5.5 V and a 4.5 V rail on the mux2 netlist and on a copy whose shunt drain is cut from K3. `tests/tran_run.test` runs the tran bench at tt, 27 °C, VC 4.5 V and a 4.5 V rail.

| Test | What it shows |
|---|---|
| limiter-run-figures | the bench prints limiter_gate_v, limiter_drop_v and limiter_load_ua once each |
| limiter-run-cut-shunt | without its shunt the gate passes 5.5 V, so the figure reads the limiter |
| limiter-run-plateau-hand | limiter_gate_v lies within 0.9 to 1.05 times the hand plateau at the same case |
| limiter-run-load-sense | the BOOT current at a mismatch of 0.16 V is more than 1 µA above that of the copy |
| limiter-run-missing-netlist | a missing netlist stops the bench with an error |
| limiter-keeper-dip | REF stays within 1.95 V below COM at both ends, and copies with the keeper's length doubled or without the keeper do not |

## Left open

- The BOOT charge of a select to a lower rail while capacitance holds COM, which boot_charge does not see because the tran bench holds both outputs at one rail. On the third attempt at the limiter the falling step with 1 µF drew 9.8 nC to 11.4 nC against 0.6 nC without the limiter (copies of the step deck on the branch limiter-attempt-3).
- Rail steps between high rails and with 50 mA forced into COM, and mismatch samples of the gate rows (Design review, rows 6.3, 8.2 and 8.4).
- A row that reads REF, and the layout with its extracted netlist.
- The fault short_limiter_burst, which the row rail_step_gate no longer catches.
- The listed miss unpowered-com-step of `tests/step_run.test`, which stands in the pending list with its figures (Design review, row 7.2).
- The SG13G2 driver, whose settled gate lies too close to its gate limit of 3.3 V for a plateau (Design review, row 8.9).

## Earlier attempts

| Attempt | Branch, commit or run | Outcome |
|---|---|---|
| trip comparator and bias burst, beside a turn-off latch | limiter-attempt-1, its signoff run on the schematic | ron 154 Ω and seven of twenty rail steps unsettled, not merged |
| turn-off latch alone | branch not recorded, signoff sim of the dc and tran benches at fs and ff | a mismatch sample read a channel of 8.47 Ω, not merged |
| present topology, stack 200 µm, shunt 40 µm, MI's gate on the clamp tap | limiter-attempt-3, bench runs on the mux2 schematic before the merge | limiter_gate 5.219 V at sf, 125 °C, VC 5.5 V, merged |
| MI's gate on Pn, limiter 2.5 times larger | driver-19, commit 5af629b, signoff sim of the limiter bench | limiter_gate 5.357 V at fs, 125 °C, VC 5.5 V against 6.46 V unscaled, kept |
| limiter about 1.4 times larger, driver pfet of 160 µm | driver-19, commit 6cba794, signoff run of commit 687db1c | limiter_gate 5.280 V, kept |
| keeper W 100 µm, L 0.5 µm | keeper-wide, commit 3421a24, its signoff run | rail_step_soa -0.654 V against -0.994 V, short_limiter_burst no longer caught, merged at 8d3a22c |
