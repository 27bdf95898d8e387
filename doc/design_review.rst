Design review
=============

The plan (bieswitchsizer architecture) was reviewed before any design work and again later, while the first cells were being built. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test or run does not exist yet, the last cell reads "not built yet" and names the part that will carry it.

Rows 1.1 to 1.9 are the findings of the first review, whose figures are quoted from Design review of the plan, under the finding of the same number. Rows 2.1 to 2.5 are the cases of the second review that held for the plan. That review was made by reading the plan, and each of its cases was then simulated on a short stand-in circuit, because the blocks concerned are not built yet. Every stand-in ran in ngspice 45 at 27 °C, on SKY130 at the tt corner and on SG13G2 at mos_tt, and each figure names its deck. The stand-in decks are kept in ``benches/review``, named by the case and the kit, and ``make review`` runs them again. The rules that the second review adds are described in Changes to the plan. Rows 3.1 to 3.9 are the findings of a review of those changes, which read only the statement of work, the locked specification, the plan and the changes. Its stand-in decks are kept in ``benches/review`` as well and ran at the corner that each row names. Rows 4.1 to 4.4 are the four findings of a review of the amended plan, quoted from Design review of the plan, section Review of the amended plan, findings 10 to 13. Rows 5.1 and 5.2 were found while the device fits were built, by the fits themselves and by the hand calculations of the note Hand values of the device fits, row 5.3 while the dc bench of the SKY130 mux2 was built, rows 5.4 and 5.5 by the first runs of its tran bench, rows 5.6 to 5.8 while a first attempt at the SKY130 turn-off latch and gate limiter was measured, and row 5.9 by the signoff run of the turn-off device that the mux2 now carries. That attempt is not in the mux2. Its signoff run on the schematic missed the ron row with 154 Ω at fs, 125 °C, VC 5.5 V and a 4.5 V rail and the iboot row with 42.6 µA at ff, 125 °C, VC 5.5 V and a 4.5 V rail, both met without it, left seven of the twenty rail steps unsettled, and stopped thirty tran runs on a time step too small. Its schematics, benches, notes and this run are kept on the branch limiter-attempt-1. A second attempt drew only the turn-off latch and its enable logic. Runs of the dc and tran benches at fs and ff (signoff sim of both benches on that schematic, not committed) met boot_charge at fs with 34.8 to 54.4 pC and ran every tran run through, but the dc bench gave one mismatch sample a channel of 8.47 Ω at ff, 125 °C, VC 4.5 V and a 4.5 V rail, printed BOOT currents of -58604 µA and 17653 µA, which no circuit on that rail can draw, in one corner run and one sample at fs, and stopped two samples on a time step too small. The dc bench ramps EN with the supplies, so the latch may start in its off state at power-up, and that attempt is not in the mux2 either. A third attempt drew the turn-off device without a latch, as a kick timed by the non-overlap stage, and it is the turn-off device that the mux2 now carries (Changes to the plan, section Turn-off device on SKY130). A third attempt at the gate limiter, drawn on the branch limiter-attempt-3, is the limiter that the mux2 now carries (the note Gate limiter of the SKY130 driver). Rows 6.1 to 6.8 are the findings of a review of that attempt's change to the plan, which read only the statement of work, the locked specification, the plan and the changes described on that branch, and ran no simulation. Rows 7.1 to 7.10 are the findings of a review of the turn-off device's change to the plan, which read only the statement of work, the locked specification, the plan and the changes, and ran no simulation. The measurements in their third column were made afterwards. Rows 8.1 to 8.9 are the findings of a review of the gate limiter's change to the plan, made in the same way, and their third columns quote the limiter's note and the signoff runs. Rows 9.1 to 9.4 are findings 14 to 17 of Design review of the plan, section Findings from the drawn SKY130 mux2. Rows 10.1 to 10.7 are the findings of a review of the change Clamp follower and enable path on SKY130 (Changes to the plan), which read only the statement of work, the locked specification, the plan and the change, and checked its cases with stand-in decks of its own, which the project does not keep. Rows 11.1 to 11.8 are the findings of a review of two later changes to the SKY130 driver, the limiter keeper widened to W 100 µm and L 0.5 µm (commit 3421a24) and the bridges CRA and CRB across the reference bias segments (commit 22ecd3c). That review read only the statement of work, the locked specification, the plan and the two diffs, and ran nothing. Its third and fifth columns quote the signoff run on commit c8a9533. Rows 12.1 to 12.3 come from three issues filed against the SKY130 mux2, whose cases the step and tran benches now carry.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1.1
     - The three sizing faults could never be caught. With halve_switch_width on SKY130, a pair of about 2000 µm per device reads about 6 Ω, but the fault build ran ``size``, whose own check rejects that size set and writes nothing. A failed build catches nothing. extra_clamp_diode and starved_enable failed in the same way.
     - High
     - The three patches edit the committed size files. Their builds remake the netlists and layouts from those files and never run ``size``, so the rows ron, vsg and t90 do the catching. A tcltest shows separately that ``size`` rejects each patched set.
     - Not built yet: the three sizing faults and the tcltest of ``size``.
   * - 1.2
     - The SKY130 safe-operating-area rule failed every off device. At VC 4.5 V, a rail of 1.8 V and BOOT at 6.3 V with channel 0 on, the off pfet, the pull-down and the off enable device each held 6.3 V from gate to drain against the 5.5 V gate limit, a margin of -0.8 V (-4.5 V at BOOT 10 V). The kit document allows 11.0 V from drain to source with the gate at the source, so the rule was stricter than its source.
     - High
     - At every time point the source is the lower channel terminal of an nfet and the higher one of a pfet. VGS and VDS are measured from it, body limits are signed as documented, and the body-to-drain voltage is held to the VDS range.
     - tests/soa.test, case soa-off-device-holds-10v (passes) and the cases just past each limit, and the soa row of mux2_sky130 through the tran bench.
   * - 1.3
     - The switch gate exceeds its limit under load at VC maximum. On SKY130 at VC 5.5 V and a rail of 4.5 V, with 50 mA through a pair of 2 × 2200 µm, the lower channel terminal sits 55 to 133 mV below COM, so the device on the OUT side sees 5.56 to 5.63 V against 5.5 V. A bench without load current reads a pass. On SG13G2 the same holds against 3.3 V already at VC 3.3 V.
     - High
     - The tran sequence carries 50 mA in each direction with BOOT at COM + VC. The driver holds Gn at most the gate limit less a margin above the lower terminal, first through a diode-connected headroom device between BOOT and the driver pfet's source. The sizing prices the lost gate drive in switch width. The soa row stays binding on both kits.
     - The SKY130 driver's headroom device is drawn, and the hand calculation leaves the gate 4.95 V above COM at ff, 125 °C and VC 5.5 V (SKY130 channel and mux2, section Hand calculation). The tran bench carries 50 mA each way and prints soa_margin_v, and tests/soa.test holds the case soa-switch-gate-5p6, a switch gate 5.6 V above its lower terminal (fails). The soa row on the SKY130 schematic is missed for another reason (row 5.4).
   * - 1.4
     - The SG13G2 clamp was sized against the wrong ceiling and temperature. The vsg row allows 3.6 V, but the driver pfet's gate limit is 3.3 V, so four diodes of 2/0.6 µm at 10 µA (3.48 V) pass vsg and fail soa by 0.18 V. A diode of 0.5/0.6 µm at 10 µA reads 1.076 V at -40 °C and 1.156 V at 125 °C, so a clamp checked only when cold reads 3.23 V and reaches 3.47 V when hot. Under the lower ceiling, one extra diode can stay below 3.6 V, and the fault extra_clamp_diode stops failing.
     - High
     - The clamp ceiling is the smaller of the vsg limit and the pfet's limit, less its margin, checked at every corner and both temperatures at the largest clamp current. The sizing reports whether N+1 diodes exceed 3.6 V at -40 °C and VC maximum (three diodes of 0.5 µm at 5 µA give 2.96 V, and 3.86 V with one more). If no geometry meets both, the fault stays a listed miss and the design is not weakened.
     - Not built yet: the clamp step of the sizing check, and the fault extra_clamp_diode.
   * - 1.5
     - With VDD absent the off gates float up and join the two rails. At VDD 0 V, BOOT at COM + 5.5 V, OUT0 at 4.5 V and OUT1 at 1.8 V, both gates settle at 3.32 V at fs and 125 °C, and 5.3 mA flows from OUT0 to OUT1 (82 mA at -40 °C) against the 1 µA ioff row. No bench powered VDD down.
     - High
     - A resistor of about 1 MΩ from each Gn to its Sn holds the switch off without VDD, leaving 3 nA in the same runs. Its current of about 5.5 µA is part of the BOOT budget.
     - On SKY130, the driver's gate hold and the dc bench's ioff cases with VDD at 0 V, judged by the ioff row on the mux2 schematic (SKY130 channel and mux2). The hold leaves more than the stand-in's 3 nA there: up to about 0.94 µA into an output at sf, 125 °C with 4.5 V across the pair. Not built yet on SG13G2.
   * - 1.6
     - The bottom R2 segment takes most of BOOT at an enable edge. On SKY130 at tt, VC 5.5 V, a rail of 4.5 V and BOOT at 10 V, the enable device pulls the bottom node to 0 V in under 1 ns while the inner nodes stay high. The bottom segment peaks at 8.8 V with two segments and 8.0 V with three, against 5.0 V.
     - High
     - Each R2 segment is bridged by a capacitor, so the step divides evenly. With 50 fF per segment the bottom peak falls to 2.9 V, VSG is unchanged and t90 improves from 10.6 to 7.4 ns at tt. The capacitors are sized in sizing step 3.
     - Not built yet: the divider step of the sizing, and the tran bench's soa figure on the resistor segments.
   * - 1.7
     - No fixed cascode bias serves the SG13G2 stacks that hang on Gn. At VC 3.3 V and a rail of 3.3 V, Gn swings from 0 V to 6.6 V. The top pull-down nfet with its gate at 3.3 V holds 4.0 to 4.25 V from drain to source when Gn is high, and with its gate at 4.3 V it sees 4.3 V from gate to source when Gn is low. A bias referred to BOOT fails as well, because BOOT stays high while the other channel is on.
     - High
     - The gates of the stacked devices on Gn are switched with the channel state by a small level shifter referred to BOOT, whose current counts in iboot. The enable path keeps a bias referred to BOOT, because its bottom node need not fall to 0 V.
     - Not built yet: the SG13G2 driver with its level shifter, judged by the tran bench's soa figure.
   * - 1.8
     - CI could not end within 60 minutes. Seven binding benches at 5 corners and 8 combinations, with qinj, the mismatch rows and the faults' reruns, implied about 1600 runs for the two kits. A SKY130 run spends about 8 s loading models, and a finger-level extracted mux2 of 692 devices took 67 s for 150 ns of transient. That is about 1000 core-minutes, more than two hours on 8 cores.
     - High
     - Two benches carry every binding row, the mismatch rows share their combinations, and qinj runs at the corners alone, which leaves 405 runs per mux configuration. Fingers are at least 20 µm wide and the extracted tran run must stay under 25 s, which gives about 35 minutes on 8 cores for mux2 on both kits. A machine with 2 cores would still need about two hours, which stays on the pending list as an open risk. Row 2.5 extends this budget to the mux4 configurations.
     - Run ``make pairstep`` at commit e69c52b: one 100 ns transient of the extracted switch pair took 16.4 s on one thread, 7.3 s of it loading. The tran run of an extracted mux2 cannot meet the budget on finger-level extraction, so merged-finger extraction is required first (row 2.5). The note CI time gives the measured CI time of mux2_sky130 on its schematic on 8 and on 2 cores. Not built yet: the mux2 layout and the other configurations, listed as bss:ci:two_cores and bss:ci:six_configurations.
   * - 1.9
     - Magic's rhigh generator defaults to ``bar 1``, so the GDS that it writes already carries bar contacts, which a later GDS step cannot remove. The kit deck then flags CntB.h1 and drc fails for mux2_sg13g2.
     - Medium
     - The generators pass ``bar 0`` in the Magic device call, and the KLayout step adds only the layers EXTBlock and nSD.
     - Not built yet: the SG13G2 layout generators, judged by signoff's drc on mux2_sg13g2.
   * - 2.1
     - Selecting a lower rail while a capacitor still holds COM high overstresses the incoming switch gate. On SKY130 at VC 5.5 V, with OUT0 at 4.5 V, OUT1 at 1.8 V and 1 µF on COM, a select change to OUT1 raises its gate to 9.11 V while COM is still at 4.5 V. The device on the OUT side then holds 7.31 V from gate to its lower terminal against 5.5 V for 2.56 µs, and 1.22 A flows from COM into OUT1 (deck case1_select_step, SKY130 tt). On SG13G2 the same step from 3.3 V to 1.2 V at VC 3.6 V gives 4.94 V against 3.3 V for 4.3 µs (deck case1_select_step, SG13G2 mos_tt). The step in the other direction raises no gate above 4.74 V (deck case1_select_step_up, SKY130 tt). The headroom device refers Gn to BOOT and so to COM, and the tran bench holds both outputs at one rail, so neither can show the case.
     - High
     - Gn never exceeds the gate limit less the headroom margin above the lower of COM and OUTn, at any instant. A passive diode stack cannot do this. Six diode-connected devices of 100 µm from Gn to each terminal still let 6.25 V through and drew 61 µA from BOOT in the settled on state (deck case1_select_step_clamp, SKY130 tt). An ideal limiter at 5.0 V held the gate at 4.97 V while COM still discharged (deck case1_select_step_limit, SKY130 tt). The driver therefore carries an active gate limiter.
     - The rail step bench (benches/step.tcl) and its row rail_step_soa run on the SKY130 mux2 schematic. Without a limiter the row is missed at every corner, worst -2.081 V at sf, 125 °C and VC 5.5 V before the gate limiter was drawn, where the incoming gate stood 7.58 V above OUT1; at tt, 27 °C and VC 5.5 V it stood 7.38 V above (tests/tran_run.test), beside the stand-in's 7.31 V. With the limiter (the note Gate limiter of the SKY130 driver) the row rail_step_gate reads the gate peak, at most 5.172 V at sf, 125 °C and VC 5.5 V, and limiter_gate the slow sweep, at most 5.219 V, both met on the schematic, and the faults no_gate_limiter and short_limiter_burst are caught with 7.571 V and 6.416 V (signoff run of the commit that merged the limiter). rail_step_soa stays missed for row 5.6, at -0.685 V.
   * - 2.2
     - The driver pfet turns off only through R1, so every turn-off conducts from BOOT into the gate pull-down. The BOOT current row and the VSG needed at the lowest BOOT make R1 at least 143 kΩ. With 0.3 pF at Pn and BOOT at 10 V, the driver's VSG takes 46 ns to fall below 1 V, while the pull-down has discharged Gn in 1.4 ns. The driver pushes up to 7.6 mA into the pull-down, and each turn-off takes 183 pC from BOOT, four times the 45 pC that the incoming gate takes (deck case2_driver_turnoff, SKY130 tt). No row sees this, because iboot is a settled figure and the tran bench's BOOT is an ideal source. On a 100 pF on-chip capacitor this charge would be a drop of 1.8 V.
     - Medium
     - A turn-off device from BOOT to Pn, driven by a level shifter referred to BOOT, conducts at disable before the pull-down does. A 4/0.5 µm pfet that conducts 2 ns ahead of the pull-down turned the driver off in 1.1 ns and took 1.9 pC from BOOT (deck case2_driver_turnoff_active, SKY130 tt).
     - The SKY130 driver carries the turn-off device (SKY130 channel and mux2, section Driver, and Changes to the plan, section Turn-off device on SKY130). The row boot_charge is met on the SKY130 mux2 schematic, worst 51.85 pC at ff, 125 °C, VC 5.5 V and a 4.5 V rail, where it was 147.2 pC at fs, -40 °C without the device. The fault no_turnoff_device, the turn-off pfet's gate tied to BOOT, is caught with 153.7 pC at fs, -40 °C, VC 5.5 V and a 4.5 V rail (signoff run of the commit that drew the device).
   * - 2.3
     - Holds in part. With VDD absent, the state of the SG13G2 level shifter is not defined, and no bench judges the device limits at VDD 0 V. The overstress that the case predicted, with the off driver's drain falling to Gn, needs the pfet cascode gates near 0 V, which would break the gate limit whenever the channel is on. With VDD absent, BOOT at 6.9 V and Gn held at 1.2 V by the gate hold, the driver holds 5.13 V with its cascode gates at 0 V, but 2.83 V at 3.0 V, the lowest on-state bias that keeps 3.3 V with Gn at 6.3 V. At 3.6 V the bottom cascode holds 3.29 V, a margin of 0.01 V. The off-state bias keeps every device at 2.26 V or less (deck case3_stack_vdd_absent, SG13G2 mos_tt).
     - Low
     - The level shifter settles in the off-state bias whenever VDD is absent. A separate bench judges the device limits at VDD 0 V, also after VDD is lost while a channel is on.
     - The unpowered bench (benches/unpowered.tcl) and its row unpowered_soa run on the SKY130 mux2 schematic. Not built yet: the unpowered state of the SG13G2 level shifter.
   * - 2.4
     - The soa rule ignores the gate-to-drain voltage, so it passes overstressed SG13G2 gate oxide. A pfet with its gate at 6.9 V and its terminals at 4.6 V and 2.3 V has 2.3 V from gate to source and from drain to source, which pass, and 4.6 V from gate to drain. The rule admits up to 6.6 V there on these symmetrical 3.3 V devices. In an off pfet stack from BOOT at 6.9 V to Gn at 0 V whose middle gate is switched from 3.4 V to BOOT, the rule never reads more than 3.05 V, while the middle device holds 4.17 V from gate to drain 1 µs later (deck case4_gate_switch, SG13G2 mos_tt). An nfet whose gate lies below both channel terminals has the same gap.
     - Medium
     - On SG13G2 the 3.3 V gate limit applies to the voltage from the gate to each channel terminal. On SKY130 the gate may lie at most 11.0 V beyond either channel terminal in the off direction, the most that the documented operating range admits.
     - kits/sky130/soa.tcl and kits/sg13g2/soa.tcl limit the gate to both channel terminals (vgd), and tests/soa.test holds cases just past the SKY130 vgd limit on both device kinds.
   * - 2.5
     - The CI budget counts only mux2, although the plan signs off mux4 on both kits as well. The locked mux4 tables have the same rows, corners and samples, so each kit adds another 405 runs. At the plan's run times the four configurations need about 590 core-minutes, or 82 minutes on 8 cores, and about 680 core-minutes if a mux4 run takes twice as long as a mux2 run (arithmetic in Changes to the plan, section CI budget).
     - High
     - The budget covers all four mux configurations and every bench. The extracted SKY130 tran run is held to 12 s for mux2 and 16 s for mux4, each including the 8 s model load, which gives about 49 minutes on 8 cores. Merged-finger extraction is required to reach it, and must be in place before the tran bench runs on an extracted mux2.
     - Arithmetic in ``benches/review/ci_budget.tcl``. Still open and listed as bss:ci:six_configurations: the pair transient above already exceeds the 12 s target, and merged-finger extraction is not built yet. The note CI time, section Projection of all six configurations, scales the measured run of mux2_sky130 to all six configurations.
   * - 3.1
     - The gate limiter of row 2.1 acted only through the driver's turn-off device, so it could stop the driver but not pull the gate down. On SKY130 in the rail step from 4.5 V to 1.8 V with 1 µF on COM, a limiter of 3 µA let the gate reach 7.21 V above OUT1 at tt with an 8 µm driver (deck limiter_slew), close to the unlimited 7.31 V. The 32 µm driver that meets t90 at ss and 125 °C (15.3 ns, deck driver_t90_slow_hot) slews the gate so fast that even an instantaneous comparator acting through the 4/0.5 µm turn-off device let it reach 5.68 V at ff and -40 °C (deck limiter_slew_fast_cold_wide_driver).
     - High
     - The limiter drives a shunt device of its own from Gn to the lower of COM and OUTn, is biased by a burst after each enable edge, and has its response time specified against the gate slew at ff, -40 °C and VC 5.5 V. The rail step bench runs a transistor-level limiter (Changes to the plan, section Gate limit during a rail step).
     - The SKY130 limiter shunts Gn directly through a diode stack to OUTn and needs no comparator, so it has no response time of its own, and a lift capacitor takes the place of the burst (Changes to the plan, section Gate limiter on SKY130). The rows rail_step_gate and limiter_gate are met on the schematic. The fault short_limiter_burst, the lift capacitor cut to a tenth, was caught until commit 3421a24 widened the limiter's keeper, which holds REF close enough to COM that the fault then read 5.245 V against 5.232 V clean at sf, 125 °C and VC 5.5 V in the signoff run on that commit. It stands in the pending list as a fault not caught.
   * - 3.2
     - On SG13G2 the off channel fails the locked soa row at the top rail. Its gate is held at VSS and the gate hold pulls its Sn to VSS too, so while 50 mA flows from COM to the selected output at a rail of 3.3 V, the COM-side device of the off channel holds the whole of COM from drain to source and from gate to drain. A stand-in read 3.49 V at tt and 27 °C with an on pair of 3.87 Ω, and 3.60 V at ss and 125 °C (decks off_channel_50ma and off_channel_50ma_slow_hot), against 3.3 V.
     - High
     - On SG13G2 the off gate follows the lower of COM and OUTn less a margin, not VSS (Changes to the plan, section Off-state gate reference on SG13G2). If three recorded attempts cannot meet the soa row, it stays open with its best figure.
     - Not built yet: the SG13G2 driver's off-state reference and the soa test of a 3.3 V rail with 50 mA and the other channel off, judged by the soa row of mux2_sg13g2.
   * - 3.3
     - The BOOT charge windows of row 2.2 overlapped. A window from a SEL edge to 200 ns after it also held the second SEL edge of the sequence, so a mux2 stand-in with a working turn-off device read 101 pC against the 100 pC limit, while the two edges alone took 53.0 pC and 46.5 pC (deck boot_charge_windows, SKY130 tt).
     - Medium
     - Each window ends at the next edge of SEL or EN, or 200 ns after its own edge, whichever comes first, and the sequence places one turn-off and one turn-on in each window.
     - The tran bench prints qboot_pc for the window of each SEL edge, which ends 200 ns after it or at the next edge (tests/tran.test, cases tran-windows and tran-windows-two-edges), judged by the row boot_charge on the SKY130 mux2 schematic.
   * - 3.4
     - The pair current during a rail step has no bound. With the gate limited, the pair still carried 0.78 to 1.37 A for microseconds (decks limiter_slew), and each step dissipates about 3.6 µJ, through wiring sized for an average of 50 mA.
     - Medium
     - No document of the kit gives a limit for such a pulse. The peak pair current is printed by the stretch row rail_step_current until the driver decides whether the gate ramp must limit it.
     - Not built yet: the rail step bench, which prints rail_step_current.
   * - 3.5
     - signoff's ``extracted`` setting checks only the match with the schematic and at least half of Magic's capacitance. A merged-finger netlist that dropped the wiring resistance between fingers would pass and read ron low by that resistance.
     - Medium
     - The merged netlist is written from Magic's full extraction and keeps the summed wiring resistance of each merged device. A project check compares ron, t90 and qboot_pc with the full extraction at tt at one case and fails above 5 % (Changes to the plan, section CI budget).
     - Not built yet: merged-finger extraction and its check, listed as bss:ci:six_configurations.
   * - 3.6
     - The CI budget of row 2.5 costs a mux4 run as twice a mux2 run but leaves out the longer sequences that disjoint charge windows and a mux4 select pattern need, about 620 ns for mux2 and 1020 ns for mux4. Costed in proportion, CI takes about 452 core-minutes, 63 minutes on 8 cores (arithmetic in ``benches/review/ci_budget_sequences.tcl``). The SG13G2 models load in about 0.2 s against 6 to 8 s for SKY130, so the plan's SG13G2 ratio is likely pessimistic.
     - Medium
     - The tran sequences are fixed in nanoseconds before the budget is settled, and every run is costed from a measured time.
     - The mux2 sequences are fixed in the tran bench, and the note CI time gives the time of each of its runs and the share of the wait before EN. Not built yet: the mux4 sequence, listed as bss:ci:six_configurations.
   * - 3.7
     - The standing currents that the changes add are not budgeted. R1 at its lower bound of 143 kΩ draws 31 µA with 4.5 V across it and the gate hold about 5 µA, which leaves about 4 µA of the 40 µA iboot row for the limiter and the level shifters, and mux4 shares the same 40 µA among four channels. A limiter that senses OUTn and COM of an off channel could also push ioff past 1 µA.
     - Low
     - The sizing states the standing current of the limiter and of each shifter state, the new R1 and the iboot sum for mux2 and mux4. The limiter draws no current from COM or OUTn while its channel is off or VDD is absent.
     - Not built yet: the sizing's BOOT budget, judged by the rows iboot and ioff.
   * - 3.8
     - The unpowered bench stopped its transient at 1 µs and moved to operating points, on the grounds that a transient of the gate hold's time constant is too long. A 60 µs transient of a SG13G2 stand-in took 0.21 s with a step limit of 100 ns and 0.50 s with 20 ns (decks unpowered_60us and unpowered_60us_fine_step, SG13G2 mos_tt), and at -40 °C the state held at 60 µs differed from the operating point (deck unpowered_operating_point_cold). No limit was crossed in that stand-in.
     - Low
     - The transient runs for five time constants of the gate hold with a step limit, and the operating points only show that the level shifter settles in its off state.
     - benches/unpowered.tcl runs 50 µs after VDD falls, five time constants of the gate hold at the high resistor corner (1.15 MΩ against about 7.5 pF of switch gates), with a step limit of 20 ns, judged by the row unpowered_soa on the SKY130 mux2 schematic.
   * - 3.9
     - The soa test cases of row 2.4 had no pfet_g5v0d10v5 case and only a case far past the limit for sg13_hv_nmos. The SG13G2 process specification gives 3.3 V only as the largest VGS, so the gate-to-drain limit is the project's own extension of it.
     - Low
     - Every device gains a pair of cases just inside and just past its limit, and the soa table states that the SG13G2 gate-to-drain figure is derived from the documented VGS limit.
     - Not built yet: the soa tables and their tests.
   * - 4.1
     - The settled gate drives the limiter's shunt and breaks iboot. The headroom device carries only the gate hold's few µA once the channel settles, so its drop is least at ff and 125 °C. On SKY130 at ff, 125 °C, VC 5.5 V and a 4.5 V rail, a 200 µm headroom device left the gate at 5.19 V, and a shunt set at 5.0 V drew 72 µA from BOOT (41.5 µA at tt). On SG13G2 at ff, 125 °C, VC 3.6 V, a 3.3 V rail and 50 mA, the gate settled 3.21 V above OUT0 against a shunt at 3.0 V, and the BOOT current rose from 3.2 µA to 48 µA.
     - High
     - The limiter's set point lies above the highest settled gate (ff, 125 °C, VC maximum, 50 mA) by at least its offset and below the gate limit, and the headroom device is sized so that this window exists. The dc bench's iboot includes the shunt's current, and a settled regulation on SG13G2 acts on Pn, never by shunting the gate.
     - The SKY130 limiter has no offset window. Its shunt current grows exponentially with COM less OUTn, and the gate stands on a plateau of at most 5.393 V by its hand calculation and 5.280 V in the limiter bench. With 0.16 V across the pair, the drop of 50 mA at ff and 125 °C, it lowers the gate by 0.050 V and takes 7.46 µA more from BOOT at ff, 125 °C and VC 5.5 V, and up to 0.108 V and 60.68 µA at fs and -40 °C (limiter bench of the signoff run on commit c8a9533). The dc bench's iboot includes the limiter's standing current, 31.06 µA at its worst, and no row reads the current under load.
   * - 4.2
     - A bias at a fixed drop below BOOT cannot serve the SG13G2 enable stack. With its channel off, R2 pulls the top of the stack to BOOT, so the lowest cascode gate must sit at least 3.1 V below a BOOT of 6.9 V. At the first enable of a converter, with COM at 0 V and BOOT at VC, that gate lies below VSS at VC 3.0 V, and the enable path cannot pull Pn down. A gate biased from VDD fails unpowered_soa.
     - High
     - The cascode gates take a bias referred to VSS and powered from BOOT, each limited to BOOT, shared by the channels and counted once in iboot.
     - Not built yet: the SG13G2 driver, judged by the t90 and unpowered_soa rows of mux2_sg13g2.
   * - 4.3
     - On SG13G2 the non-overlap stage cannot tell that the outgoing gate is discharged. The off gate rests 3.0 V or more above VSS at a 3.3 V rail, and any level that proves the break lies above 3.0 V, which equals VDD at ss and sf. A detector in the VDD domain never fires, and t90 and bbm fail at every select edge above rails of about 2 V.
     - High
     - Each SG13G2 channel compares its Gn with its lower channel terminal plus a threshold, biased from disable until it reports, and a level shifter counted in iboot passes the result to VDD. On SKY130, where the off gate rests at VSS, the VDD-domain detector serves.
     - On SKY130, the non-overlap stage's detector (SKY130 channel and mux2, section Non-overlap stage), judged by the bbm row, met on the schematic. Not built yet on SG13G2.
   * - 4.4
     - The rail step bench stopped long before the limiter releases. With 1 µF on COM an ideal limiter at 5.0 V engaged 12 ns after the edge and released 5.98 µs after it, while at a fixed 300 ns cut-off COM still stood at 4.27 V and the limiter still acted. A limiter that lets go when its burst ends would pass.
     - Medium
     - Each step lasts until COM has settled within 1 % of the new rail and the limiter has released, and the 1 µF case stays.
     - benches/step.tcl runs each step of its held end, with 1 µF alone on COM, for 30 µs and fails unless COM has come within 1 % of the new rail by its end (tests/tran.test, cases tran-settled-inside and tran-settled-outside). Whether the limiter has released is not checked by the bench. The row rail_step_gate reads the gate over the whole step, and in the 21 step runs of the limiter's note every step settled within 1 % of the new rail.
   * - 5.1
     - ngspice applies no temperature coefficient to the body of sky130_fd_pr__res_xhigh_po. The fit gives 2083 Ω per square at 1.41 µm, tt, at -40, 27 and 125 °C alike (fits/sky130.tcl), while the card's coefficients (tc1 of -2.47·10⁻³ K⁻¹ and tc2 of 2.7·10⁻⁶ K⁻² from 25 °C) give about 22 % less at 125 °C. The body is written as an expression of its terminal voltages, which appears to be why. A divider sized on the simulated value draws about 28 % more from BOOT at 125 °C than the simulation shows. The rhigh fit of SG13G2 does fall with temperature, from 1478 Ω per square at 27 °C to 1175 Ω at 125 °C at 1 µm, tt.
     - Medium
     - The sizing carries the card's coefficient on the SKY130 divider by calculation when it meets the iboot row, until the simulation applies it.
     - Not built yet: the sizing's BOOT budget. Listed as bss:fit:resistor_temperature.
   * - 5.2
     - The SG13G2 model card of sg13_hv_nmos carries its own safe-operating-area figures, VGS_MAX, VGD_MAX and VDS_MAX of 3.0 V and VSB_MAX and VDB_MAX of 1.6 V, with the check switched off (SWSOA 0). They lie below the Process Specification's 3.3 V gate limit and its 12 V junction breakdown that the plan's table takes, and the switch with its body at VSS holds up to 3.3 V from source to body.
     - Medium
     - The SG13G2 soa table names the Process Specification as its source and says in a comment that the card's figures are lower and why they are not taken.
     - Not built yet: the soa tables of the tran bench.
   * - 5.3
     - Operating points of the SKY130 mux2 are not trustworthy. The body of res_xhigh_po has a negative resistance far outside its range, and on an off channel's divider, which carries only leakage, ngspice settled on states with divider nodes hundreds of volts away. Runs of an earlier, uncommitted version of the dc bench that was built on operating points gave 378 Ω for a channel at ss, 125 °C where the transient gives 3.06 Ω, and with the option rshunt 555 µA of off current in one mismatch sample; those decks were not kept. The plain Newton step of an operating point also overflowed in the resistor's body expression and printed an error, which fails a signoff run.
     - High
     - The dc bench settles every case in one transient that starts with uic from every node at 0 V, with every source rising from 0 V in the first microsecond, and reads each figure at 50 µs. The bench uses no operating point.
     - Signoff's ron, ioff and iboot rows and their mismatch rows on the mux2 schematic, 120 runs with no error, and tests/dc.test against the hand calculation.
   * - 5.4
     - When a SKY130 channel turns off, its enable drain ED floats near VSS, and the fall of BOOT with COM at the next charge phase pulls it below VSS through the bridging capacitors of R2. The tran bench finds the enable nfet's body 0.42 to 0.75 V above its source at every corner and combination, worst -0.749 V at fs, 125 °C, VC 4.5 V and a 4.5 V rail.
     - High
     - The driver's turn-off device pulls Pn, and with it ED through the bridging capacitors, up to BOOT at each turn-off, before BOOT falls. Its effect on this margin is judged by the soa row once it is drawn.
     - The turn-off device is drawn, and in the signoff run of the commit that drew it the enable nfet's body stands at most 0.40 V above its source at ss, 125 °C, VC 4.5 V and a 4.5 V rail, against 0.72 V there before (listings of every device's least margin over the tran runs of that case with and without the device, by a script outside the project, not kept). The soa row stays missed for row 5.6, and its worst device is now the turn-off pfet (row 5.9).
   * - 5.5
     - At each enable the bridging capacitors of R2 pull Pn below the clamp level until the clamp catches it, so BOOT less Pn overshoots the vsg row. The tran bench gives 5.950 V at ss, -40 °C, VC 5.5 V and a 4.5 V rail, and 29 of the 80 corner values exceed 5.0 V.
     - High
     - The sizing sets the clamp and the bridges together against the vsg and t90 rows, at the clamp's largest transient current. Tran runs of netlist copies of the mux2 with the turn-off device and the limiter, at ss and fs, -40 °C, VC 5.5 V and a 4.5 V rail for vsg and at sf and ss, 125 °C, VC 4.5 V and a 1.8 V rail for t90, show the trade (runs not kept). Against 5.942 V and 5.645 V of vsg and 21.6 ns and 20.4 ns of EN t90 for the sizes as drawn, clamp devices of W 20 gave 5.034 V and 4.973 V of vsg but 36.1 ns and 26.3 ns of t90, bridging capacitors of 7 × 7 µm gave 5.035 V and 5.233 V but 32.3 ns and 30.3 ns, and a driver pfet of W 120 gave 5.18 V and 5.35 V but 22.9 ns and 23.0 ns, with SEL t90 of 35 to 37 ns. A gate pull-down of W 60, driven straight from the non-overlap stage, stopped 12 of 16 runs on a time step too small. No one change met both rows, because the clamp that limits vsg when cold starves the driver when hot.
     - Not built yet: the clamp and divider steps of the sizing. The vsg and t90 rows stand in the pending list with their figures.
   * - 5.6
     - The safe-operating-area rule allows no forward bias of a body junction, not even for a few nanoseconds, and transients reach it in every run. When a channel turns off, its gate falls past the lower channel terminal and pulls the pair's shared source below VSS until the body junction catches it, and inner nodes of the non-overlap stage's stacked nfets are pushed below VSS when their gates fall. In a listing of every device's least margin over one tran run of an early draft of the turn-off latch at tt, 27 °C, VC 5.0 V and a 3.3 V rail, the pair's devices read -0.42 V and the non-overlap stage's stacked nfets -0.44 V on their bodies, beside -0.07 to -0.14 V on the outputs of the logic, which overshoot their rail by the charge that a fast input couples through the gate (listing by a script outside the project, not kept).
     - High
     - None yet. The rule takes the body range that the table cites from the SkyWater SKY130 PDK documentation, Device Details, and it is kept as it stands, so the rows soa, rail_step_soa and unpowered_soa stay missed with their figures even once the enable device of row 5.4 is protected. Whether the document limits a transient junction bias, and how the pair's shared source could be held at its turn-off, is open.
     - The soa, rail_step_soa and unpowered_soa rows of mux2_sky130, which stand in the pending list.
   * - 5.7
     - With the step bench's step limit of 20 ns, ngspice stepped over an edge inside the gate limiter and settled on a state with Pn 5 V above BOOT, which no circuit of passive junctions can hold. At ff, -40 °C and VC 5.5 V the run then ended the first step with COM at 2.24 V instead of 1.8 V.
     - High
     - On the attempt's branch the step bench ran with a step limit of 5 ns. At that case the same deck with its step limit set to 10 ns and to 5 ns gave the same run, with Pn at most 17 mV above BOOT and COM at 1.80 V at the end of the step (runs of that deck with its step limit edited, not kept). With 5 ns and the node conductance of row 5.8, the attempt's full signoff run still left seven of twenty steps unsettled, and the three of them that were run again without the conductance settled. The step limit on main stays 20 ns, with which every step of the mux2 without a limiter settles in the signoff runs of main.
     - The merged limiter of the third attempt runs through the step bench with its own step limit of 20 ns and the gear method, and all 40 step figures of the signoff run that merged it came from settled steps.
   * - 5.8
     - With the gear method alone, two tran runs of the mux2 with its gate limiter stopped on a time step too small, at ss, 125 °C, VC 5.5 V and a 1.8 V rail at 24 ps, and at fs, -40 °C, VC 4.5 V and a 1.8 V rail at the EN edge. The same decks ran through with the trapezoidal rule, or with gear and a conductance of 1 pS from every node to ground.
     - Medium
     - None on main, whose tran runs all run through with gear. The attempt then ran every command bench with the conductance, which let the step bench settle on nonphysical states (row 5.7), and thirty tran runs at -40 °C still stopped at the end of the EN edge. A fallback over the three methods, tried after that run, still failed one deck at fs, -40 °C, VC 4.5 V and a 1.8 V rail.
     - The merged limiter of the third attempt needs no other method. Every run of the signoff run that merged it, 160 tran, 20 step, 20 unpowered and 40 limiter runs beside the dc and qinj decks, ran through with the gear method.
   * - 5.9
     - While both channels are off at a SEL edge, the tran bench's load pulls COM, and BOOT with it, down by the rail within a few nanoseconds. Pn of the incoming channel, held to BOOT only through R1, then stands above BOOT until the drain junction of its turn-off pfet catches it. The tran bench reads that pfet's body 0.87 V below its source at ss, 125 °C, VC 4.5 V and a 4.5 V rail, the worst figure of the soa row (signoff run of the commit that drew the turn-off device).
     - Medium
     - None yet. A capacitor of 5 × 5 µm from BOOT to Pn, tried in tran runs of a copy of the netlist, raised the run's least margin to -0.58 V and cut the vsg peak at ss, -40 °C, VC 5.5 V and a 4.5 V rail from 5.93 V to 4.99 V, but it slowed the turn-on, with t90 of the EN edge at 28.6 ns at ss, 125 °C, VC 4.5 V and a 4.5 V rail against 15.7 ns without it (runs not kept). The sizing of the clamp and the bridges (row 5.5) is to weigh it.
     - The soa row of mux2_sky130, which stands in the pending list with this figure.
   * - 6.1
     - The first draft armed the off channel whenever its output sat on a lower rail than COM, so its trip comparator drew its burst while the other channel was settled, more than the whole iboot row, and no bench with equal rails could see it.
     - High
     - In the attempt, ARM is a NOR of the arm detector with the channel's inverted enable, so an off channel never arms and never draws its burst. The burst mirror is short, so that the burst starts within nanoseconds of the enable.
     - Not merged: the attempt on the branch limiter-attempt-1.
   * - 6.2
     - The arm offset has little margin over the settled drop at 50 mA, 0.2 V at the ron limit, and an on channel that armed itself would stay limited and fail ron, since its gate already stands above the trip level.
     - High
     - In the attempt, the enable logic holds a window that is set while the channel is off and cleared once ARM is low while the channel is on, and the limiter acts only inside it. A channel that has once been unarmed cannot arm again before its next enable. The attempt's configuration gained a row limiter_arm_mc of 40 mismatch samples, which was never run.
     - Not merged: the attempt on the branch limiter-attempt-1, where the ron rows judge it. The attempt's limiter rows errored in its signoff run, because the limiter deck placed the limiter cell and not the mux2.
   * - 6.3
     - At the lowest trip level the pair may not carry the current that flows into COM, and then ARM never falls and the channel stays limited. A small step between high rails raises the switch threshold further. The step bench runs only the step between the extreme rails, with no current forced into COM.
     - High
     - Open. The step bench is to gain a step with 50 mA forced into COM across the SEL edge and a small step between high rails, each lasting until ARM is low and the gate has settled.
     - Not built yet: the two step cases.
   * - 6.4
     - A step just under the arm offset does not arm, and the incoming gate then stands VC less the headroom drop plus the step above the new output, 5.45 V at VC 5.5 V, ff and 125 °C with an offset of 0.5 V. On SG13G2 the same arithmetic leaves an arm window of at most 0.2 to 0.29 V, which may be empty.
     - High
     - Operating-point sweeps of the attempt's limiter deck at eight corner and temperature pairs and both rails (runs of a copy of the deck, not kept) gave a largest offset of 0.433 V, at ss, -40 °C and a 4.5 V rail. The armed limiter is not carried over to SG13G2 as drawn, and that kit's driver settles its own limiter.
     - Not built yet: a step of the measured offset less 10 mV at ff, 125 °C and VC 5.5 V. mux2_sg13g2:spec:rail_step_soa stays pending.
   * - 6.5
     - On SG13G2 the kick device, the hold sink, the comparator tails and the level-shift sink each hold the full BOOT across one device, the parts are biased from VDD, and three clamp diodes may exceed the 3.3 V gate limit of the turn-off pfet at -40 °C.
     - Medium
     - The SG13G2 drawing uses the plan's three-device stacks and the cascode bias referred to VSS and powered from BOOT, and its clamp count comes from the diode fit at -40 °C.
     - Not built yet: the SG13G2 driver.
   * - 6.6
     - The BOOT budget of the new parts was not stated, and it does not close for mux4.
     - Medium
     - The attempt's hand calculation states it per part and corner for mux2 and mux4: 36.3 µA for mux2 and 44.4 µA for mux4 at ff, -40 °C and BOOT 10 V. The sizing must lower R2's current before mux4 meets the row.
     - Not merged: the attempt on the branch limiter-attempt-1. Not built yet: the sizing's BOOT budget, listed under bss:size.
   * - 6.7
     - After the limiter has withheld the drive, the latch may return to its on state slowly, through the 4 MΩ release resistor, once the kick of the bridging capacitors is spent, and no row judges that time. The kick also draws from BOOT through the clamp at each disable and throughout a withhold.
     - Medium
     - In the attempt, the kick's charge at each disable is inside qboot_pc, which boot_charge judges. The delayed enable times only the kick and the limit window, never the gate pull-down or the non-overlap stage. The time from the fall of ARM to the settled gate is not measured yet.
     - Not merged: the attempt on the branch limiter-attempt-1. Not built yet: a step-bench figure from the fall of ARM to the settled gate.
   * - 6.8
     - Without VDD the hold sink stops, the release resistor lifts Q to BOOT, and the turn-off pfet lets go, so Pn is held only through R1.
     - Low
     - This is the state that the plan's driver had without a turn-off device, and R1 holds Pn at BOOT, so the ioff cases with VDD absent are unchanged. The plan's rule that a level shifter settles in its off state without VDD is written for the SG13G2 stack level shifter.
     - Not merged: the attempt on the branch limiter-attempt-1.
   * - 7.1
     - After the kick ends, only R1 holds an off channel's Pn at BOOT, and BOOT rises by up to the rail within about 10 ns when the other channel turns on. Pn could lag BOOT, and the off driver could then charge its gate against the pull-down. In mux4 three off drivers see that edge.
     - High
     - Measured on mux2. In the 160 tran runs of the signoff run of the commit that drew the turn-off device, the off channel's Pn lagged BOOT by at most 0.088 V at that edge (sf, -40 °C, VC 5.5 V, 4.5 V rail), and no off gate rose above 0.3 V once it had discharged (a script outside the project over those runs' waveforms, not kept). The charge is inside qboot_pc, which boot_charge judges.
     - The boot_charge row of mux2_sky130. Not built yet: mux4.
   * - 7.2
     - Without VDD the kick, the enable and the pull-down are all off, so a rise of BOOT reaches an off channel's Pn only through R1, and the gate charge that the driver then passes drains only through the gate hold. The unpowered bench holds COM at a fixed rail, and the ioff rows are settled figures, so no row sees it.
     - High
     - Held, and not answered. The driver on main before the turn-off device had the same state, and so did the attempt's latch (row 6.8), whose hold sink also ran on VDD. Copies of the unpowered bench's deck on the mux2 schematic, with VDD gone, both outputs at 0 V and COM stepped from 0 V to 4.5 V in 10 ns with BOOT 5.5 V above it, left Pn of each channel up to 2.3 V behind BOOT, raised the gates to 3.80 V and 2.44 V and passed 0.53 A and 0.25 A into OUT0 and OUT1 at sf, 125 °C, and 0.08 A and 0.19 A at ss, 125 °C. At ff, -40 °C the gates stayed below 0.9 V and the outputs took about 1 mA (copies of the bench's deck edited by a script, not kept). In the tran bench the same edge finds the outgoing channel's turn-off pfet still on while Q recovers (row 7.1), which is why it showed no such current there. A turn-off device that holds Pn without VDD needs a state that defaults to on. One was tried and not kept: Q biased towards COM through 2 MΩ, so that the turn-off pfet conducts whenever nothing lifts Q, a latch pfet from BOOT to Q with its gate on Pn, and a release pfet that a second kick from the non-overlap stage turns on at each enable. In copies of the unpowered deck with the step 42 µs after the fall of VDD, it held an off channel's Pn within 3 mV of BOOT from 1 µs after the step on, and cut the current 1 µs after the step at sf, 125 °C from 0.20 A to 0.33 mA, but its signoff run on the schematic (branch turnoff-hold, 10 min 57 s on 8 cores) missed ioff with 2.41 µA at ff, 125 °C, VC 5.5 V and a 1.8 V rail, because the bias draws from BOOT into COM, and iboot with 43.4 µA at ff, 125 °C, VC 5.5 V and a 4.5 V rail, and five of the twenty rail steps at ff, -40 °C never turned the incoming channel on. A capacitor from BOOT to Pn is the other way, which row 5.9 weighs against t90.
     - tests/step_run.test, case unpowered-com-step, a copy of the unpowered bench's deck at tt, 27 °C and VC 5.5 V with COM stepped while VDD is absent, which expects each output to take less than the ioff row's 1 µA from 1 µs after the step. It read 2.77 mA into OUT0 with the turn-off device alone and reads 14.2 mA with the gate limiter merged, and it is a listed miss. Why the limiter raises it was not looked into. No row of the configuration judges that current, and the locked ioff row is a settled figure.
   * - 7.3
     - The pull-down starts at the same edge as the kick, and the kick must first discharge the bypass capacitor, so the driver conducts into the pull-down for longer than in the stand-in of row 2.2, and the clamp and capacitor charge also come from BOOT.
     - Medium
     - Measured. boot_charge is met at every corner and combination with 34.1 to 51.85 pC, and 49.2 pC at ss, 125 °C, VC 5.5 V and a 4.5 V rail with VDD at 3.0 V, where the kick is weakest (signoff run of the commit that drew the turn-off device).
     - The boot_charge row of mux2_sky130.
   * - 7.4
     - The plan lets the gate limiter override the turn-off level shifter, but while the channel is on, EN is high and the kick cannot pull Q down. A limiter that acts through the turn-off device needs a pull-down of its own on Q, which must first discharge the bypass capacitor.
     - Medium
     - The plan's limiter acts on Gn through its own shunt (row 3.1), so it does not need the turn-off device. A limiter that also stops the driver must bring its own pull-down on Q.
     - Not built yet: the gate limiter.
   * - 7.5
     - On SG13G2 the kick does not port as drawn. One nfet from Q to EN would hold up to 6.9 V against the 3.3 V class, and the gate-discharged signal there comes from a comparator that is biased only from the disable edge.
     - Medium
     - The SG13G2 driver is drawn in its own issue, which must give its turn-off device a stacked kick or another level shifter.
     - Not built yet: the SG13G2 mux2.
   * - 7.6
     - Q returns to BOOT with a time constant of about 0.1 µs, so a channel selected again soon after its own turn-off meets a turn-off pfet that still conducts. No document states a shortest select interval.
     - Medium
     - The tran bench selects each channel again after 500 ns, about five time constants. The datasheet is to state the shortest select interval, measured at ss with the high resistor and capacitor corner.
     - Not built yet: the datasheet and a tran case at a shorter interval.
   * - 7.7
     - The kick's current flows into the EN driver of the non-overlap stage and lifts its low level toward the enable nfet's threshold.
     - Low
     - Measured. EN of the outgoing channel stood at most 0.487 V from 2 to 20 ns after its fall, at ff, 125 °C, VC 5.5 V and a 4.5 V rail, over the same 160 tran runs as row 7.1. The charge that the enable nfet then draws is inside qboot_pc.
     - The boot_charge row of mux2_sky130.
   * - 7.8
     - The three turn-off clamp diodes set MT's gate drive at a current that a VDD-domain nfet sets, and their mismatch spread is not sampled, because the soa row has no mismatch row.
     - Low
     - The hand calculation keeps three diodes at 100 µA at most 4.55 V against the pfet's 5.5 V (SKY130 channel and mux2, section Turn-off device), and the soa row judges MT's gate at every corner, where its body, not its gate, is its least margin.
     - The soa row of mux2_sky130.
   * - 7.9
     - When COM is pulled to 0 V, Pn can lag above BOOT, which forward-biases MT's drain junction and the bottom clamp device's well, and the soa rule does not judge junction current.
     - Low
     - This is row 5.9.
     - The soa row of mux2_sky130.
   * - 7.10
     - The section Turn-off device on SKY130 said that R1 and the clamp hold Pn, but the clamp does not hold Pn. The plan and the section Driver turn-off still say that the device holds Pn for the whole off state and conducts before the pull-down.
     - Low
     - Changes to the plan now says that R1 alone holds Pn after the kick, and the section Driver turn-off names the SKY130 departure from its two sentences.
     - Changes to the plan, sections Driver turn-off and Turn-off device on SKY130.
   * - 8.1
     - With 50 mA from COM to OUTn, COM stands the pair's drop above OUTn, which adds to the shunt's gate drive, so the shunt shares the settled gate with the driver, draws from BOOT and lowers the gate, which raises ron. The iboot rows carry no load current.
     - High
     - Measured in part. The limiter bench reads 0.050 V of gate and 7.46 µA of BOOT current at a mismatch of 0.16 V at ff, 125 °C, VC 5.5 V and a 4.5 V rail, and up to 0.108 V and 60.68 µA at fs and -40 °C (signoff run on commit c8a9533). The ron rows carry 50 mA and are met on the schematic with 3.086 Ω in the same run. No row reads the BOOT current under load.
     - The ron rows of mux2_sky130. Not built yet: a row of BOOT current under load, which the sizing's BOOT budget is to carry.
   * - 8.2
     - Fast steps smaller than the full rail difference are not in the rows. A small mismatch gives the shunt little bias, so the lift capacitor alone must catch a gate slewing at about 1.6 V/ns at ff, -40 °C and VC 5.5 V, and the slow sweep of the limiter bench never exercises the lift capacitor. The sweep also stops 0.2 V short of the full difference at the low rail, and at the high rail it drives BOOT above 10 V.
     - High
     - Measured in part. Copies of the step deck with OUT1 at 3.3 V, 3.7 V and 4.0 V (the note Gate limiter of the SKY130 driver as it stood at commit 0c7d147, section Run record) gave at most 5.180 V at sf, 125 °C and 4.767 V at fs, -40 °C, both at VC 5.5 V, where the mux2 without the limiter reached 5.732 V at sf, 125 °C for a step of 0.8 V. Further copies at ff, -40 °C and tt, -40 °C, VC 5.5 V, with OUT1 at 3.3 V, 3.7 V and 4.0 V, gave at most 4.843 V, and COM settled at each new rail (runs not kept). The step bench itself does not sweep the step size.
     - Not built yet: a step bench case swept over the step size at ff, -40 °C, and a limiter sweep held inside the BOOT range.
   * - 8.3
     - The limiter does not withhold the driver, so a rail step from 4.5 V to 1.8 V draws about 10 nC from BOOT, a hundred times the boot_charge limit of a select change, and on the later on-chip capacitor it would be a droop.
     - High
     - Held. Copies of the step deck (the note Gate limiter of the SKY130 driver as it stood at commit 0c7d147, section Run record) read 9.8 nC at sf, 125 °C and 11.4 nC at ff, -40 °C against 0.6 nC without the limiter. Two ways of withholding the driver were tried and dropped (the note Gate limiter of the SKY130 driver as it stood at commit 0c7d147, section What the limiter does not do). boot_charge judges the tran bench's select changes between equal rails, where the limiter does not act.
     - Not built yet: a row of the BOOT charge of a rail step. The pending row of the MiM option, a later release, names it.
   * - 8.4
     - The rows rail_step_gate and limiter_gate have no mismatch samples, and the reference diode, the shunt and the three stack diodes add offsets in series.
     - Medium
     - Measured in part. Five mismatch samples of the falling step at tt, 125 °C and VC 5.5 V gave 5.099 V to 5.103 V against 5.101 V without mismatch (the note Gate limiter of the SKY130 driver as it stood at commit 0c7d147, section Run record). The locked mismatch rows sample ron, ioff, iboot, vsg, t90 and bbm.
     - Not built yet: mismatch rows of the gate rows.
   * - 8.5
     - The reference bias from the clamp stack may flow from BOOT to COM in an off channel, also without VDD, and add to ioff and to the iboot sum of mux4.
     - Medium
     - The bias pfet's gate was the clamp tap and is now Pn (Changes to the plan, section Clamp follower and enable path on SKY130). Both sit at BOOT while the channel is off, so the pfet is off. ioff is met with 0.951 µA against 0.945 µA before the limiter, and iboot with 31.16 µA against 30.58 µA (signoff runs on the schematic before and after the merge).
     - The ioff and iboot rows of mux2_sky130. Not built yet: mux4.
   * - 8.6
     - The lift capacitor acts at every enable and disable. At an enable the lifted shunt conducts once Gn passes about three diode drops above OUTn, which slows t90 and adds to the BOOT charge, and at a disable it drives the shunt's gate below COM and possibly below VSS.
     - Medium
     - Measured. Over the tran runs of the signoff runs before and after the merge, the worst t90 rose from 29.08 ns to 30.46 ns and the worst qboot_pc from 51.85 pC to 53.38 pC. The soa row's worst device is now the limiter's bias pfet, with -0.871 V on its body at ss, 125 °C, VC 4.5 V and a 4.5 V rail, beside the turn-off pfet's -0.868 V.
     - The t90, boot_charge and soa rows of mux2_sky130.
   * - 8.7
     - The stack diodes sit near Gn, up to 10 V, so with bodies at VSS they would pass the -5.5 V body limit, and during a rail step a limiter device that breaks its limits fails nothing new, because rail_step_soa is already missed.
     - Medium
     - The stack devices have their bodies on their own sources in deep n-well, as the clamp stack has. In the step bench the limiter's devices read at worst -0.575 V, a forward body bias of MD1, and the row rail_step_soa lists its worst device in its pending reason.
     - The soa and rail_step_soa rows of mux2_sky130, which stand in the pending list.
   * - 8.8
     - Without a shunt to COM the gate is limited against OUTn only, which relies on BOOT never standing more than VC above COM, and every bench forces BOOT to COM + VC.
     - Low
     - The statement of work gives BOOT as COM + VC from the converter. No bench lets COM fall faster than BOOT.
     - None.
   * - 8.9
     - The design does not carry over to SG13G2, where the settled gate lies 3.21 V above OUTn against a 3.3 V gate limit, too narrow a window for an exponential shunt law, and the gate rows are written for SKY130 only.
     - Medium
     - The SG13G2 driver is drawn in its own issue, with the off-gate reference of Changes to the plan.
     - Not built yet: the SG13G2 mux2 and its gate rows.
   * - 9.1
     - The enable kick pulls Pn below the clamp while BOOT rises (Design review of the plan, finding 14). At ss, -40 °C, VC 5.5 V and a 4.5 V rail, BOOT less Pn peaked at 5.94 V 6.6 ns after EN, while COM and BOOT rose by 4.35 V in about 2 ns and the bridging capacitors held Pn to ED at VSS. Four diodes of W 5 µm and L 1 µm hold 5.0 V only up to about 40 µA there.
     - High
     - The diode stack across R1 is replaced by a follower whose gate sits on a biased reference chain, so that the follower supplies the bridges' current and BOOT less Pn rises only by its gate drive (Changes to the plan, section Clamp follower and enable path on SKY130).
     - The vsg and vsg_mc rows of mux2_sky130 at both ends of the COM load. See the Results of the note SKY130 channel and mux2.
   * - 9.2
     - No sizing of the drawn driver met vsg and t90 together (Design review of the plan, finding 15). Thirteen points of sizes, a capacitor from BOOT to Pn and a follower clamp met both at none, and pull-downs of 40 µm or more stopped runs on a time step too small.
     - High
     - The topology is changed as in row 9.1, with a stacked enable path, and the driver pfet, headroom device, bridges, pull-down and turn-off kick are widened. The benches run with the trapezoidal rule damped by xmu 0.45 from a first step of 1 ns. Every stop on a time step too small that was traced lay at a junction that forward-biases in that instant under gear integration, the body network of the non-overlap stage's input nfet as SELB undershoots VSS by 40 mV at a SEL edge, and the pair's shared source 0.5 V below VSS at a turn-off with COM at 0 V. With the damped trapezoidal rule those runs go through.
     - The vsg and t90 rows and their mismatch rows at both ends of the COM load. tests/tran.test, case tran-deck-solver.
   * - 9.3
     - Body nodes of the limiter forward-bias (Design review of the plan, finding 16). The limiter's bias pfet read -0.871 V on its body 14 ns after an enable at ss, 125 °C, VC 4.5 V and a 4.5 V rail, and its stack held its taps 0.50 V above the gate of the off channel.
     - High
     - See the note Body placement of the SKY130 mux2.
     - The soa, rail_step_soa and unpowered_soa rows of mux2_sky130, which stand in the pending list with their worst device.
   * - 9.4
     - The tran bench had no capacitance on COM (Design review of the plan, finding 17). With a resistor alone COM and BOOT fall to 0 V within 6.4 ns of each select edge, and at ss, 125 °C, VC 4.5 V and a 4.5 V rail vsg rose from 5.00 V without a capacitor to 5.70 V with 1 nF and 5.88 V with 10 nF on COM.
     - Medium
     - The COM load of mux2 is 50 mA with a capacitance from none to 100 nF, and the tran bench runs both ends in every run. Every phase starts and ends with COM settled within 1 %, checked by the bench. At 100 nF a bench-side switch holds COM at the rail until 2 ns before EN rises, because an enable into a discharged capacitor is a rail step, and another pulls COM to 0 V after EN falls, as the converter's low-side switch does. bbm is read at the end without capacitance only.
     - tests/tran.test, the tran-phases and tran-deck cases, and tests/tran_run.test, cases tran-run-figures, tran-run-bbm-resistive and tran-run-unsettled. The rows of the tran bench judge both ends.
   * - 10.1
     - The benches under-read vsg when the first enable follows power-up by 1 µs, because the clamp reference has not settled. At fs, -40 °C, VC 5.5 V, a 4.5 V rail and 100 nF on COM, a stand-in read 4.67 V with EN 100 ns after power-up, 4.81 V at 1 µs and 4.92 V at 30 µs.
     - Medium
     - The tran bench raises EN 11 µs after the supplies, when the reference has come within 10 mV of its settled level at every corner tried (60 µs runs of the mux2 with EN low at ss and fs, -40 °C, sf and ff, 125 °C and tt, 27 °C), and the datasheet states that wait. The reference resistor was raised to 6.5 MΩ to keep vsg below 5.0 V with the settled reference.
     - The vsg row of mux2_sky130 at the capacitive end, where COM stays at the rail and the reference settles with BOOT at its highest.
   * - 10.2
     - An enable soon after power-up sees a reference up to 0.6 V from its settled level, low or high depending on corner and BOOT, and at ss, -40 °C, VC 4.5 V and a 4.5 V rail a stand-in read a clamp of 3.96 V against 4.53 V settled, 20 % less driver current.
     - Medium
     - The datasheet requires the wait of row 10.1 before the first enable. An earlier enable is outside it.
     - None beyond the tran bench's sequence.
   * - 10.3
     - ngspice applies no temperature coefficient to res_xhigh_po, so R2, the gate hold and the reference bias draw about 28 % more in silicon at 125 °C than the simulation shows. The stand-in's arithmetic puts the mux2 iboot near 39 µA and the mux4 one above 40 µA at ff, 125 °C, VC 5.5 V and a 4.5 V rail.
     - Medium
     - Not fixed here. The sizing carries the card's coefficient in its BOOT budget (row 5.1), and a reference shared by the channels of one BOOT is left to it.
     - Not built yet: the BOOT budget of bieswitchsizer size. The pending row bss:fit:resistor_temperature names it.
   * - 10.4
     - The sizing could not compute the new clamp from its fits, whose diode table started at 100 nA, and the follower carried up to 3.1 mA in the stand-in.
     - Medium
     - The diode fit now runs from 10 nA, and bss::fit::clamp_v reads the reference chain and the follower from the fitted diode scaled by W over L. At tt, 27 °C it gives 3.73 V against 3.50 V in the tran bench, because the scaling leaves out narrow-width and short-channel effects.
     - tests/fit.test, the scaled-diode and clamp cases, and tests/dc.test, case dc-iboot-hand. Not built yet: the clamp step of the sizing.
   * - 10.5
     - The change misstated the reference current and left out the mux4 sum.
     - Low
     - Changes to the plan gives 0.27 µA to 1.68 µA for each channel with 5 MΩ, and up to 6.7 µA for four channels. With the final 6.5 MΩ both scale by about 0.77.
     - None.
   * - 10.6
     - The limiter's bias current with its gate on Pn was not stated, the change quoted no soa figure for the devices whose bodies sit on Pn, and at a turn-off with BOOT falling 4.5 V in 2.5 ns a stand-in put Pn 28 mV above BOOT.
     - Low
     - Changes to the plan states the bias, 0.3 µA to 0.7 µA with the channel on and nothing with it off. The soa rows judge every body.
     - The soa row of mux2_sky130.
   * - 10.7
     - The change claimed a smaller temperature coefficient for the new clamp. At fs with BOOT at 10 V it moves 0.52 V from -40 °C to 125 °C, the same as four diodes of W 5 µm and L 1 µm at 10 µA (0.53 V).
     - Low
     - The claim was dropped.
     - None.
   * - 11.1
     - The two changes write new sizes into the size file directly, while the sizing command does not yet size the keeper or the reference bridges, and the driver's layout generator does not draw them.
     - Low
     - The size file is still hand-chosen, as its first comment line says, until the sizing command of issue 12 writes it. No size file is generated yet, and the mux2 has no layout or layout generator. The keeper, the lift and the reference chain are described in Changes to the plan, sections Gate limiter on SKY130 and Clamp follower and enable path on SKY130.
     - Not built yet: the sizing command, which must size the keeper and the reference bridges, and the mux2 layout, whose LVS will compare them.
   * - 11.2
     - The fault short_limiter_burst, CL cut to a tenth, escapes, which leaves CL's purpose unmeasured.
     - Medium
     - CL is still needed. With the wide keeper and without CL a single run of the step bench on a copy of the netlist of commit 3421a24 read 6.34 V at fs, -40 °C and VC 5.5 V against 5.5 V. Only its size has margin now. The fault stays an entry and stands in the pending list as not caught, and the keeper is not narrowed to have it caught.
     - The pending row mux2_sky130:faults:short_limiter_burst and tests/tran_run.test, case limiter-keeper-dip.
   * - 11.3
     - The wider keeper may raise ioff, iboot or boot_charge by its subthreshold current from COM, or shift REF's settled level.
     - Medium
     - Measured. The run on commit c8a9533 reads ron 3.086 Ω, ioff 0.884 µA, iboot 31.06 µA and boot_charge 74.79 pC, against 3.086 Ω, 0.888 µA, 31.06 µA and 74.25 pC in the run on commit 687db1c with the narrow keeper, and ioff_mc 0.209 µA and iboot_mc 26.31 µA against 0.210 µA and 26.33 µA.
     - The ron, ioff, iboot, boot_charge and mismatch rows of mux2_sky130.
   * - 11.4
     - A keeper on COM holds REF only within one gate-source voltage below COM, so REF passes VSS at a turn-off while COM is near 0 V at any keeper width.
     - Medium
     - Agreed. The run on commit c8a9533 names MR of channel 0 with -0.920 V at fs, 125 °C, VC 5.5 V and a 1.8 V rail, 3.4 ns after EN falls. The soa row stays missed, and the widening is recorded as one of its attempts (the note Body placement of the SKY130 mux2, sections Remaining items and Attempts).
     - The soa row of mux2_sky130, which stands in the pending list.
   * - 11.5
     - The bridges were judged on the rising edge only, and KR may be driven below VSS, reversing both segments, when COM and BOOT fall.
     - Medium
     - The safe-operating-area procedure judges a resistor segment by the magnitude of the voltage across it, so a reversed segment is judged too. Single runs of the tran bench on a copy of the netlist with the bridges, at sf and fs, -40 °C, VC 5.5 V and a 4.5 V rail, at sf, 125 °C, VC 5.5 V and a 1.8 V rail, and at ss, 125 °C, VC 4.5 V and a 4.5 V rail, read at most 3.66 V across RKA and 3.59 V across RKB at either sign over both ends. No run of the signoff run on commit c8a9533 names a resistor as its least device.
     - The soa row of mux2_sky130.
   * - 11.6
     - The safe-operating-area table seemed to have no entry for the MiM capacitor, so CRA, CRB, CKB and CKC would go unjudged.
     - Low
     - The table has one. cap_mim_m3_1 is held to 5.0 V across its plates, the project's choice, because no document on this machine rates it (the note SKY130 channel and mux2, section Safe-operating-area rule). A device without an entry stops the tran bench.
     - The soa row of mux2_sky130.
   * - 11.7
     - The bridges are equal whatever the segments, so the divider is compensated only while RKA·CRA equals RKB·CRB, and the parasitic capacitance at KR hands part of a step back to RKA.
     - Low
     - The two segments are equal in size and corner, so the equal bridges compensate them on the schematic. The parasitics are extraction's to show.
     - Not built yet: the mux2 layout and its extracted tran runs.
   * - 11.8
     - The effect of the bridges on the rows was not reported.
     - Medium
     - Measured. The run on commit c8a9533 reads vsg 4.818 V, t90 17.33 ns, bbm 1.936 ns, boot_charge 74.79 pC, soa -1.043 V and rail_step_soa -0.654 V, against 4.822 V, 17.27 ns, 1.970 ns, 74.79 pC, -1.035 V and -0.654 V on commit 3421a24 without them.
     - The rows of the tran and step benches of mux2_sky130.
   * - 12.1
     - With 100 nF on COM, a select to a lower rail holds the gate three diode drops above OUTn, and t90 reaches 621 ns.
     - High
     - None. Three recorded attempts found no stack level inside the window at every corner.
     - rail_step_t90, pending.
   * - 12.2
     - The turn-off kick could pull BOOT less Q past 5.0 V when it lasts, and RB held 5.52 V at an enable.
     - High
     - A turn-off clamp of W 50 µm and L 0.5 µm, and CB from BOOT to BS.
     - Rows soa_terminals and rail_step_soa_terminals.
   * - 12.3
     - The documents gave t90, boot_charge and iboot without their conditions, one rail and no load current.
     - Medium
     - The notes and pending rows state the conditions and name the misses.
     - None.
