# Body placement of the SKY130 mux2

This note gives the body of every device of the SKY130 mux2 as commit 7aecc6b draws it, the junctions that still forward-bias, and the attempts made on them. The run of record is `signoff run signoff/mux2_sky130.toml` on the tree of commit 7aecc6b. Nothing was simulated for this note. Its figures were read from the logs of that run, of the run on commit c8a9533, before the limiter's bias capacitor CB and the wider turn-off clamp, and of the run on commit 3421a24, which lacked the bridges CRA and CRB of the reference bias, from the note SKY130 channel and mux2 for the run of commit 687db1c, and from the note Device bodies of the SKY130 mux2 on the unmerged branch soa-bodies (commit 2d0b3e3), called the branch note below.

## Body rule

The source of an nfet is its lower channel terminal at each instant, and that of a pfet its higher one. The kit table `kits/sky130/soa.tcl` takes a body range against the source of -5.5 V to 0 V for the nfet and 0 V to 5.5 V for the pfet from the SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET and PMOS FET. A body junction may therefore not forward-bias at all, for however short a time. The rows soa, rail_step_soa and unpowered_soa print the least margin of any device over the tran, step and unpowered benches.

A body is safe on a node that neither channel terminal of its device can pass. An nfet in deep n-well may take a body other than VSS. The mux2 uses that only to tie a body to its device's own source, for devices whose source is always the same terminal while they conduct.

## Body of each device

DNW marks deep n-well. The kit table judges the res_xhigh_po segments and the MiM capacitors by the voltage across them, so they have no entry here.

| Devices | Cell | Body | Why the junctions stay reverse-biased |
|---|---|---|---|
| M1, M2, switch pair | pair | VSS | COM, OUTn and S lie above VSS while the channel conducts. Not met after a cut-off |
| MH, headroom, MC1 to MC3, clamp reference, MQC1 to MQC3, turn-off clamp | driver | each on its own source, DNW | each is a diode from BOOT downwards, whose source is its lower terminal |
| MF, clamp follower | driver | P, its source, DNW | R1 and MT hold P below BOOT, its drain. Not met when COM and BOOT fall at a select with 100 Ω alone on COM |
| MP, driver pfet, MT, turn-off pfet | driver | BOOT | H, G and P lie at or below BOOT |
| MEA, MEB, enable | driver | VSS | ED and EM should stay at or above VSS. Not met at a turn-off |
| MD, gate pull-down, MK, kick | driver | VSS | G, Q and EN stay at or above VSS |
| MR, reference, MK, keeper | limiter | VSS | REF should stay above VSS. Not met at a turn-off |
| MI, bias pfet | limiter | BS, its source, in its own n-well | REF should stay below BS, and CB holds BS to BOOT at a fast rise of BOOT |
| MD1 to MD3, stack | limiter | each on its own source, DNW | each diode's source is its lower terminal while the stack conducts. Not met at a turn-off |
| MS, shunt, MB, blocking | limiter | VSS | K3 and KB should stay above VSS. Not met at a turn-off |
| pfets of the non-overlap stage | nonoverlap | VDD | outputs lie at or below VDD while VDD is present. Not met when VDD falls |
| nfets of the non-overlap stage, sense nfets MS0, MS1 | nonoverlap | VSS | outputs lie at or above VSS between edges. Not met at an edge (Out of reach) |

Section Remaining items describes each junction marked as not met. The run of record prints only the least device of each bench run. A device given here as met was never that device, which does not show that it never forward-biases by less.

## Remaining items

The table counts the least device that each run of the run of record prints, over the 40 corner runs of the tran bench at each end of the COM load, the 20 step runs in each direction at each end of the step bench and the 20 unpowered runs, 180 figures in all. The counts were taken by a script, not kept, and the ends and rails of the tran runs from the same bench in `signoff sim signoff/mux2_sky130.toml tran --schematic --samples 0` on the same tree, whose figures equal those of the run of record. The causes were read from the schematics and from the branch note's analysis of commit 8ba5684, whose limiter, pair and enable path are drawn as now. No waveform of the run of record was examined for them.

| Junction | Least in | Worst figure | Cause |
|---|---|---|---|
| MR of the outgoing channel, REF to VSS | 25 tran runs at 100 Ω, 18 of them at a 1.8 V rail | -0.920 V, fs, 125 °C, VC 5.5 V, rail 1.8 V, channel 1, 3.4 ns after SEL falls | The falling gate pushes REF down through CL, and the keeper catches it only below COM, so REF passes VSS when COM is low |
| MD1 to MD3 of the outgoing channel | 11 tran runs with 100 nF, all at a 4.5 V rail, and 29 step runs, 22 of them with SEL rising | -0.663 V, tran, sf, 125 °C, VC 5.5 V, rail 4.5 V, MD3 of channel 0, 5.9 ns after SEL rises. -0.663 V, step with 100 nF and 90 Ω, sf, 125 °C, VC 5.5 V, MD1 of channel 0, 5.9 ns after SEL rises | The outgoing gate falls faster than K1 to K3, which follow it only through the stack's junctions |
| MEA of the outgoing channel, ED or EM to VSS | 14 tran runs, 13 of them with 100 nF and 11 at a 1.8 V rail, and 17 step runs | -0.660 V, tran, ss, 125 °C, VC 4.5 V, rail 4.5 V, 100 Ω, channel 0, 2.8 ns after EN falls | As the gate falls, MP's gate-drain capacitance pulls P down, and the bridges pass that step to ED |
| MF of the incoming channel, P to BOOT | 4 tran runs at 100 Ω, all at a 4.5 V rail | -0.649 V, ff, 125 °C, VC 4.5 V, rail 4.5 V, channel 0, 3.2 ns after SEL falls | While both channels are off at a select, the load pulls COM and BOOT down within nanoseconds, and P, held to BOOT only through R1, stands above BOOT (Design review, row 5.9) |
| MS of the outgoing channel, KB to VSS | 10 tran runs at 100 Ω, 8 of them at a 4.5 V rail | -0.608 V, fs, -40 °C, VC 5.5 V, rail 4.5 V, channel 0, 2.3 ns after EN falls | The stack drags K3 and KB below VSS after EN falls |
| M1 of the outgoing pair, S to VSS | 16 tran runs with 100 nF and 34 step runs | -0.560 V, tran, fs, -40 °C, VC 4.5 V, rail 1.8 V, channel 0, 2.7 ns after EN falls | After the cut-off the gate's fall couples S below VSS through the pair's gate capacitance |
| MPA1 of the non-overlap stage, ENB1 to VDD | all 20 unpowered runs | -0.612 V, sf, 125 °C, VC 5.5 V, rail 1.8 V, 0.1 µs after VDD falls | The bodies on VDD fall below charged outputs that have no path to follow VDD |

MI was the least device of 20 tran runs at 100 Ω in the run on commit c8a9533, at -1.043 V, and of none in the run of record.

In the run on commit 3421a24 the reference bias segment RKA of channel 1 held 5.675 V against the table's 5.0 V, 4.6 ns after EN rose at sf, -40 °C, VC 5.5 V and a 4.5 V rail with 100 Ω on COM. COM and BOOT rose by the rail, CKB and CKC carried K3 with them, and KR stayed. Commit 22ecd3c bridges each segment with 10 µm square of MiM, CRA and CRB. The rows soa_terminals and rail_step_soa_terminals judge every limit but the body junctions, so that a gate, channel, resistor or capacitor item shows beside a forward-biased body. Both are met in the run of record, at 0.266 V and 0.268 V, and their least item is the pair's settled gate over its output.

## Attempts

Rows marked as from the branch note quote figures that were not rerun. Its signoff runs are `signoff sim signoff/mux2_sky130.toml BENCH --schematic --samples 0` of the tran, step, unpowered, dc and limiter benches on the trees of commits 5af629b and 8ba5684.

| Attempt | Branch or commit | Change | Figures and run | Outcome |
|---|---|---|---|---|
| 1, body placement | soa-bodies, commit 8ba5684 | logic n-well fed from BOOT, NAND keepers, R1 from the headroom node, enable keeper and pull-down | soa -1.036 V to -1.032 V, rail_step_soa -0.852 V to -0.801 V, unpowered_soa -0.635 V to -0.442 V, t90 17.74 ns to 18.83 ns. Signoff runs of 5af629b and 8ba5684 (branch note) | met no soa row and cost 1.1 ns of t90, not merged |
| 2, reference keeper | copy of the netlist of 8ba5684 | an nfet of W 20 µm, L 0.5 µm from COM to REF, gated by ENB | MR from -0.801 V to -0.007 V in the step bench, the off stack from -0.098 V to -0.160 V in the unpowered bench, MS and MB at -0.42 V in the tran bench, t90 18.83 ns to 19.33 ns. Single bench runs (branch note) | moved the forward bias to the stack, MS and MB, not drawn |
| 3, wide keeper | keeper-wide, commit 3421a24 | MK from W 10 µm, L 1 µm to W 100 µm, L 0.5 µm in 5 fingers | soa -1.054 V on MR at sf, 125 °C, VC 5.5 V, rail 1.8 V, to -1.035 V on MI, and MR -0.766 V at that case. rail_step_soa -0.994 V on MR to -0.654 V on MD3. limiter_gate, rail_step_gate and unpowered_soa unchanged. short_limiter_burst caught at 5.542 V, then missed at 5.245 V. Signoff runs of 687db1c and 3421a24 | merged at 8d3a22c, short_limiter_burst in the pending list |
| 4, wells beyond the rail | schematic change on no branch | the logic's n-well held one diode above VDD by an nfet follower from BOOT | pfet items gone at all cases but one, nfet items unchanged at -0.108 V in the step bench. G0 at 9.16 V 50 µs after VDD fell in the unpowered bench. Signoff runs of the tran, step and unpowered benches (branch note) | channel on without VDD, not kept |
| 5, output capacitance | copy of the netlist of 462cd84 | 10 µm square of MiM from each of nine logic outputs to VSS | logic items -0.010 V, MS0 -0.122 V, t90 35.1 ns. Single bench runs (branch note) | t90 missed, not kept |
| 6, slower edges | copy of the netlist of 462cd84 | the non-overlap stage at L 1 µm | logic items -0.156 V, t90 25.7 ns. Single bench runs (branch note) | no better, t90 missed, not kept |
| 7, 10 nF on COM, a diagnosis | copy of the tran deck of 8ba5684 | 10 nF from COM to VSS at ss, 125 °C, VC 4.5 V | MI from -1.032 V to 0.000 V at a 4.5 V rail, the pair at -0.296 V and -0.339 V, MR and MK -0.559 V at a 1.8 V rail. ngspice runs of copies of the deck, not kept (branch note) | MI's item comes from COM held by 100 Ω alone |

## Out of reach

An nfet body can sit on VSS or, in deep n-well, on its own source. A body on the source serves a device whose source is always the same terminal. A switching nfet has none, since its channel terminals swap roles, and a body tied to either forward-biases in one state. Its body must therefore lie at or below both terminals, and no node of the mux2 lies below VSS.

A node that a channel or a resistance holds at VSS while an edge couples charge out of it dips below VSS by the coupled current times that resistance. The outputs of the logic nfets do so at their input edges, and the pair's shared source does so after a cut-off. A body on S would forward-bias under load, because S then lies between COM and OUTn. The run of record names the pair as the least device in 50 runs. On commit 5af629b, whose logic and pair are connected as now, the branch note reads the logic nfets at -0.050 V and -0.102 V and the pair at -0.354 V and -0.235 V in the tran and step benches, and the NAND nfet MNA at -0.436 V in the unpowered bench.

Each of the rows soa, rail_step_soa and unpowered_soa therefore stays below 0 V whatever the sizes, since each bench drives a junction of this kind. A pfet's well can stand above its rail, which removes the pfet half only while VDD is present (Attempts, row 4). The three rows stay printed as missed with their figures and stand in the pending list with this note as their reason. This conclusion is an analysis of the runs named above, not a run of its own.
