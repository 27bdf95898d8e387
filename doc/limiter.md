# Gate limiter of the SKY130 driver

The gate limiter keeps each switch gate Gn of the SKY130 mux2 within the specification's gate limit of 5.5 V above the lower of COM and OUTn while a rail step discharges COM into a lower rail. It is the cell `limiter` of each driver, built from kit devices only. This note describes it as commit 5af629b of the branch driver-19 draws it. The driver is described in the note SKY130 channel and mux2.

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

PN replaces the port CLAMP on the driver's clamp tap K3. K3 is now the foot of the driver's reference chain, which a 5 MΩ resistor biases towards VSS in every state, so it no longer rises to BOOT when the channel turns off. Pn does.

### Devices

| Device | Kind | Connection | Body | W | L |
|---|---|---|---|---|---|
| MR, reference | nfet_g5v0d10v5 | drain and gate on REF, source COM | VSS | 250 in 10 fingers | 1 |
| MK, keeper | nfet_g5v0d10v5 | drain and gate on COM, source REF | VSS | 10 | 1 |
| RB, bias resistor | res_xhigh_po | BOOT to BS, one segment, 5 MΩ at the typical corner | VSS | 0.35 | 678.05 |
| MI, bias pfet | pfet_g5v0d10v5 | source BS, gate PN, drain REF | BS, in its own n-well | 1 | 1 |
| CL, lift capacitor | cap_mim_m3_1 | G to REF | none | 19 | 19 |
| MD1 to MD3, stack | nfet_g5v0d10v5 | diode-connected from G through K1 and K2 to K3 | each on its own source, in deep n-well | 500 in 20 fingers each | 0.5 |
| MS, shunt | nfet_g5v0d10v5 | drain K3, gate REF, source KB | VSS | 100 in 5 fingers | 1 |
| MB, blocking | nfet_g5v0d10v5 | drain KB, gate G, source OUT | VSS | 50 in 2 fingers | 0.5 |

Widths and lengths are in µm. The sizes are in `sizes/sky130.tcl` under the names `*_limiter_*`. K1 to K3 are nodes of the limiter cell, not the driver's clamp nodes of the same names.

## Settled on state

While the channel is on, the driver's clamp holds Pn the clamp voltage below BOOT. BS sits one gate drive of MI above Pn, so RB carries the clamp voltage less that drive into REF, and MR carries it on into COM. MR holds REF one gate drive above COM. MS has the same gate drive over its source KB, which MB ties to OUTn while the gate is high. With COM equal to OUTn, MS carries the bias times the width ratio of MS to MR, 100 over 250, through the stack from Gn, and BOOT supplies it through MH and MP.

The limiter's standing current from BOOT is therefore the bias pfet's 0.35 µA to 0.79 µA plus the shunt's 0.14 µA to 0.32 µA (hand calculation). It counts in iboot.

Load current through the pair lifts COM above OUTn by the pair's drop, 0.16 V at 50 mA at ff and 125 °C. MS then carries more current, and the gate falls by the rise of MH's drop at that current.

## Rail step

When SEL selects the lower rail while the 1 µF capacitor holds COM, COM stands 2.7 V above the incoming OUTn. MS is then fully on, and the stack holds Gn about three diode drops above OUTn while MP pours its full current into it. The pair conducts and COM discharges into OUTn. As COM approaches OUTn, MS weakens, and the gate rises onto the plateau and then to its settled level.

The limiter does not withhold the driver, so MP conducts into the stack until COM has come within a few hundred millivolts of OUTn. Only the stretch row rail_step_current judges the pair's peak current, and no document of the kit limits it.

The step in the other direction needs no limiting. OUTn then lies above COM, MS is off, and Gn is referred to BOOT, which stands VC above COM, the lower terminal. For the same reason the limiter has no shunt to COM.

## Turn-on and turn-off

At turn-on the gate rises from VSS within a few nanoseconds, and CL lifts REF with it, so that MS is strong before the gate passes the gate limit. REF then relaxes through MR to its standing level. The charge that CL moves comes from the gate, not from BOOT, and it takes the place of the plan's timed burst of bias after each enable edge.

At each turn-off the falling gate pushes REF down through CL, and MK catches it below COM. No row reads REF (section Results).

## Off state and VDD absent

While the channel is off, the pull-down holds Gn at VSS, or the gate hold ties it to S when VDD is absent. MB is then off and blocks the path from OUTn into the stack. The stack's bodies sit on their own sources, so without MB their junctions would conduct from OUTn back into Gn whenever MS is on. The third attempt's first prototype had no MB and drew 740 µA from OUT1 with channel 1 off at ff and -40 °C (step bench, prototype a1 on the branch limiter-attempt-3).

MI's gate is Pn, which sits at BOOT while the channel is off, held by the turn-off device and then by R1, and by R1 alone while VDD is absent. MI is then off and RB carries nothing. MK carries only the leakage of REF. The limiter therefore draws nothing while its channel is off or VDD is absent, apart from junction leakage.

## Hand calculation

`tclsh doc/limiter_hand.tcl` prints the operating point at ten corner and temperature pairs, each at both ends of VC with a 4.5 V rail, from the committed fits and sizes. The settled gate is VC less MH's drop at the gate hold current. The bias is the clamp voltage less MI's gate drive, over RB. MI's drive is read from the driver fit, which starts at 1.0 V, so a smaller drive reads as 1.0 V and the bias is then a lower bound. The plateau is the settled gate plus the fitted diode's rise per decade times log10 of the hold current over the shunt current. The stack level is three fitted diodes at MP's full current, at most 100 µA per fitted unit. The shunt's body effect is left out.

| Corner | Temp | VC | Clamp | Settled gate | Bias | Shunt | Plateau | At 0.16 V | MP current | Stack |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 125 °C | 5.5 V | 3.395 V | 5.098 V | 0.563 µA | 0.225 µA | 5.338 V | 2.01 µA | 7.43 mA | 3.948 V |
| sf | 125 °C | 5.5 V | 3.092 V | 5.162 V | 0.364 µA | 0.146 µA | 5.413 V | 1.29 µA | 3.81 mA | 3.218 V |
| fs | 125 °C | 5.5 V | 3.833 V | 4.986 V | 0.666 µA | 0.267 µA | 5.212 V | 2.37 µA | 10.10 mA | 4.653 V |
| fs | -40 °C | 5.5 V | 4.367 V | 4.675 V | 0.789 µA | 0.315 µA | 4.798 V | 13.07 µA | 18.71 mA | 4.449 V |
| sf | 125 °C | 4.5 V | 3.018 V | 4.177 V | 0.351 µA | 0.140 µA | 4.417 V | 1.23 µA | 3.33 mA | 3.123 V |

The sf, 125 °C, VC 5.5 V row holds the highest plateau. The standing current runs from 0.491 µA at sf, 125 °C and VC 4.5 V to 1.104 µA at fs, -40 °C and VC 5.5 V. At fs, 125 °C and VC 5.5 V the limiter bench reads 0.145 V above the hand plateau.

## Results

The bench figures come from runs of `signoff sim signoff/mux2_sky130.toml BENCH --schematic --samples 0` at every corner and combination, on the schematic of commit 5af629b of the branch driver-19. The tran and step benches integrate with the trapezoidal rule damped by xmu 0.45, as that commit sets it. The limiter deck sets the gear method itself.

| Figure | Value | Case | Specification's limit | Run |
|---|---|---|---|---|
| limiter.limiter_gate_v, row limiter_gate | 5.357 V | fs, 125 °C, VC 5.5 V, rail 4.5 V | at most 5.5 V | limiter bench |
| step.gate_v, row rail_step_gate | 5.257 V | ff, 125 °C, VC 5.5 V | at most 5.5 V | step bench |
| step.ipair_peak_a, row rail_step_current (stretch) | 0.937 A | fs, -40 °C, VC 5.5 V | at most 0.05 A, missed | step bench |
| REF below COM at each turn-off | 1.52 V | ff, -40 °C, VC 5.5 V, rail 4.5 V | no row | tran bench |
| the same without MK | 4.73 V | the same | no row | tran bench on a netlist copy, not kept |
| the same with MK twice as long | 1.585 V | the same | no row | tran bench on a netlist copy, not kept |
| limiter_gate_v before the scaling | 6.46 V | fs, 125 °C, VC 5.5 V | at most 5.5 V, missed | limiter bench on the schematic with the stack of 200 µm and the shunt of 40 µm |

The doubled keeper length was a random size draw, and no row caught it.

The plateau lies where the shunt's exponential rise meets MH's diode law. Commit 5af629b widened MH from 100 µm to 800 µm, which lowers MH's drop at a given current and lifts both the settled gate and the plateau, so the earlier stack and shunt no longer held the gate under the limit. The scaling widened the stack, the shunt and MB by 2.5 times each and CL in proportion.

The rows soa and rail_step_soa are missed for forward body bias elsewhere in the mux2, which is being worked on. The body placement of the limiter's own devices is described in the note Body placement of the SKY130 mux2, which is being written.

## Checks

`tests/limiter_run.test` runs the limiter bench at ff, 125 °C, VC 5.5 V and a 4.5 V rail on the mux2 netlist and on a copy whose shunt drain is cut from K3.

| Test | What it shows |
|---|---|
| limiter-run-figures | the bench prints limiter_gate_v, limiter_drop_v and limiter_load_ua once each |
| limiter-run-cut-shunt | without its shunt the gate passes 5.5 V, so the figure reads the limiter |
| limiter-run-plateau-hand | limiter_gate_v lies within 0.9 to 1.05 times the hand plateau at the same case |
| limiter-run-load-sense | the BOOT current at a mismatch of 0.16 V is more than 1 µA above that of the copy |
| limiter-run-missing-netlist | a missing netlist stops the bench with an error |

The configuration carries two faults of the limiter, and each must fail the row rail_step_gate. no_gate_limiter moves the drain of MS to a net of its own, and short_limiter_burst cuts CL to a tenth of its area.

## Left open

- limiter_drop_v and limiter_load_ua of the scaled limiter, not recorded here.
- The BOOT charge of a rail step, which no row judges and which was not run on this branch. On the third attempt the falling step drew 9.8 nC to 11.4 nC against 0.6 nC without the limiter (copies of the step deck on the branch limiter-attempt-3).
- Rail steps between high rails and with 50 mA forced into COM, and mismatch samples of the gate rows (Design review, rows 6.3, 8.2 and 8.4).
- A row that reads REF, the forward body bias that the soa rows count, and the layout with its extracted netlist.
- The listed miss unpowered-com-step of `tests/tran_run.test`, 14.2 mA into OUT0 at the merge of the third attempt against 2.77 mA without the limiter, for a reason not looked into (Design review, row 7.2).
- The SG13G2 driver, whose settled gate lies too close to its gate limit of 3.3 V for a plateau (Design review, row 8.9).

## Earlier attempts

| Attempt | Branch | What it drew | Run and outcome |
|---|---|---|---|
| first | limiter-attempt-1 | a trip comparator with arming and a bias burst, beside a turn-off latch | its signoff run on the schematic missed ron with 154 Ω and left seven of twenty rail steps unsettled, not merged |
| second | not recorded | the turn-off latch alone, no limiter | signoff sim of the dc and tran benches at fs and ff read a channel of 8.47 Ω, not merged |
| third | limiter-attempt-3 | this limiter with a stack of 200 µm, a shunt of 40 µm, MB of 20 µm, CL of 12 × 12 µm and MI's gate on the clamp tap K3 | bench runs on the mux2 schematic before the merge gave step.gate_v 5.172 V and limiter_gate_v 5.219 V at sf, 125 °C, VC 5.5 V, merged |
| scaling | driver-19, commit 5af629b | MI's gate on Pn, the stack, shunt, MB and CL 2.5 times larger, against MH of 800 µm | the runs of the section Results |
