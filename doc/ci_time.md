# CI time

CI runs `.ci/run`, which calls `make check`. Its stages are the fresh fits, the netlists, the layouts, the test suite and `signoff run` of every configuration, and the Makefile appends the wall time of each stage to `runs/ci-times.csv`. The statement of work gives CI 60 minutes. The plan turns that into about 400 core-minutes of simulation on this machine's 8 cores, and about 200 on a machine of 2 cores, which has 120 minutes. Today one configuration is built, mux2_sky130, held to its schematic, with the layout, DRC, LVS and extraction of the switch pair alone.

This note gives the number and the time of the ngspice runs of that configuration, the wall time of each stage on 8 and on 2 cores before and after the changes of this note, and the projection of all six configurations. Every time names the run that gave it. "Before" is the tree of commit bab1600 and "after" the tree of commit d03ab7a.

## Runs of one configuration

signoff runs each bench once for every corner and combination of a row and for every mismatch sample, and a fault reruns the row that it names. The table counts the runs of `signoff run signoff/mux2_sky130.toml` and gives the wall time of one run as the mean over all runs of the bench, taken from the birth of each run's folder to its last write. The tran bench makes two ngspice runs each time, one for each end of the COM load.

| Bench | Runs for the rows | Runs for the faults | One run before | One run after |
|---|---|---|---|---|
| dc | 120 | 40 (halve_switch_width) | 31.9 s | 21.6 s |
| tran | 160 | 40 (no_turnoff_device) | 28.2 s | 25.7 s |
| step | 20 | 40 (no_gate_limiter, short_limiter_burst) | 14.2 s | 13.4 s |
| unpowered | 20 | none | 10.7 s | 8.5 s |
| limiter | 40 | none | 5.9 s | 6.8 s |
| qinj | 5 | none | 6.5 s | 8.2 s |
| pairron | 40 | none | 1.7 s | 2.0 s |
| Core time | | | 204 core-minutes | 159 core-minutes |

"Before" is the CI run of `.ci/run` on a clean clone of commit bab1600 on 8 cores. "After" is the CI run of `.ci/run` on a clean clone of commit d03ab7a on 8 cores. The benches that this note did not change (limiter, qinj and pairron) took 15 to 25 % longer in the run after, which is within the scatter between runs on this machine. The three CI runs of the design before took 1527 s, 1602 s and 1773 s in signoff.

Every row's worst figure was the same in both runs, except ioff (0.883587 µA before, 0.87874 µA after) and ioff_mc (0.209429 µA before, 0.208155 µA after), whose held states settle over milliseconds (section dc bench), and iboot_mc, which moved from 26.3091 to 26.309 µA in its last printed digit.

## Stage times

| Stage | 8 cores, before | 8 cores, after | 2 cores, before | 2 cores, after |
|---|---|---|---|---|
| fits | 19 s | 19 s | 34 s | 35 s |
| netlists and layouts | 2 s | 1 s | 3 s | 3 s |
| test | 249 s | 126 s | 256 s | 164 s |
| signoff | 1773 s | 1355 s | 6532 s | 3958 s |
| whole `.ci/run` | 2052 s | 1501 s | 6825 s | 4160 s |

The 8-core runs are `.ci/run` on a clean clone with an empty HOME. The run after had the machine to itself, and the run before is the closing CI run of the previous issue. The 2-core runs are the same under `taskset -c 0,1`. The run before shared the machine with other simulations on the other six cores, and the run after had the machine to itself but for light work on the other cores. On 2 cores signoff starts more simulations than there are cores while it runs the faults, so a fault's runs took about twice their ngspice time in both 2-core runs.

## dc bench

The dc bench settles 22 copies of mux2 in one transient, one copy for each state that a figure needs. Before, the supplies rose in ten steps of 100 ns, the step was limited to 2 µs, and every figure was read at 50 µs. About nine tenths of the run went into the first 3 µs, where the breakpoints of the ten steps and the switching of 22 copies held the step small (23.5 s of 26.5 s at tt, 125 °C, VC 4.5 V and a 4.5 V rail, in one run of the deck stopped at 3 µs). Now every source rises as an exponential of 150 ns, which sets no breakpoint, the step has no limit and a truncation tolerance of 20, and every figure is read at 10 ms. Once the copies have settled, the step grows to milliseconds. Each figure is read again at 5 ms, and the bench stops when a figure moved between the two readings by more than 0.01 % (ron_ohm), 1 nA (iboot_ua) or 0.5 nA (ioff_ua). The bench is now a Tcl command bench, `benches/dc.tcl`, which runs the deck and makes that check.

| Run of the dc deck at one case | Before | After |
|---|---|---|
| Newton iterations, tt, 125 °C, VC 4.5 V, 4.5 V rail | 636 | 292 |
| Newton iterations, sf, -40 °C, VC 4.5 V, 1.8 V rail | 1162 | 401 |
| Wall time, tt, 27 °C, VC 4.5 V, 1.8 V rail, one core | 36.4 s | 19.5 s |

The iterations are ngspice's own count (`rusage totiter`). The wall times are `signoff sim signoff/mux2_sky130.toml dc --corner tt --schematic --at temp=27 --at vc=4.5 --at vrail=1.8` on commits bab1600 and 056c3a2, one after the other on one core, while other simulations used the other cores.

The copies keep the names and the order that they had, because a mismatch sample draws its numbers for the devices in the order in which the copies are expanded. A first version that served both directions of the forced current and the BOOT current from one copy of each channel took 18 copies, but it drew other numbers for every sample and moved iboot by up to 0.50 µA in sample 25, so it was not kept.

An operating point of all 22 copies took 584 Newton iterations at tt, 125 °C, twice as many as the new transient, so operating points are not used in the bench.

### Comparison with the earlier bench

The test file `tests/dc_compare.test` runs the new bench at the worst case of each row and compares it with the earlier bench at the same case. The earlier figures are fixtures from the 2-core signoff run before, and the differences below are those of the 8-core CI run after.

| Row | Case | Figures | Largest difference | Limit of the comparison |
|---|---|---|---|---|
| ron | fs, 125 °C, VC 4.5 V, 4.5 V rail | 4 | 0 % | 0.5 % |
| iboot | ff, 125 °C, VC 5.5 V, 4.5 V rail | 2 | 0 nA | 1 nA |
| ioff | sf, 125 °C, VC 5.5 V, 1.8 V rail | 24 | 31 nA | 1 nA |

ioff misses the comparison, and the case stands in the pending list. With VDD absent, the held states settle over milliseconds, and the earlier bench read them at 50 µs. The worst ioff was then 0.883587 µA, and it settles at 0.878737 µA. An operating point of each held state without VDD, one deck for each pairing of COM and the off output, gives the new bench's figures within 1 nA in all twelve (case dc-compare-ioff-operating-point). In a trial version of the deck read at 45 µs and 50 µs, the held state without VDD with COM at 0 V and the off output at the highest rail still moved by 1.2 nA at tt, 125 °C, VC 4.5 V and a 4.5 V rail.

## Solver

KLU was compared with ngspice's default sparse solver on every bench, at tt, 27 °C, VC 4.5 V and a 1.8 V rail and at the worst case of each row, with the benches of commit bab1600. Every figure agreed within 0.1 %. The largest difference was 0.046 %, on an off current below 1 nA in the dc bench, and ron, iboot, the worst ioff and every figure of the pairron, qinj, limiter, step and unpowered benches were identical. Three passes gave the same figures with each solver. KLU took 3 % less ngspice time over all the runs, within the scatter of repeated runs, and 7 % less in the dc bench. KLU is therefore set for every run in the [spice] table of the configuration.

On the new dc deck at tt, 125 °C, VC 4.5 V and a 4.5 V rail and at sf, -40 °C, VC 4.5 V and a 1.8 V rail, KLU took the same 292 and 401 iterations as the default solver and about 10 % less time. Every figure agreed within 0.1 % except off currents below 0.2 nA, which moved by at most 0.5 pA, less than one part in 2000 of the 1 µA limit. They are differences of two currents of several microamperes, which ngspice's own tolerance leaves uncertain at that level, and a relative comparison of such small figures needs an absolute floor, as ngspice's tolerances join a relative and an absolute part. With a floor of 1 pA every figure agreed at both cases, and the dc bench keeps KLU too. This is the one place where the comparison departs from a plain 0.1 %.

## Command benches

The tran, step and unpowered benches spent about 10, 6 and 5 s of each run in Tcl, reading the data that ngspice wrote and judging every terminal pair of every device against the safe-operating-area table at every time point. Most of it went into building a dictionary of voltages for each device and point and calling the table's check on it. The check now runs over each device's columns in one loop, with the same arithmetic at each point, and each column is checked as numbers in one sum. In the CI run after, the three benches spent about 4, 3 and 2 s of each run outside ngspice. The tran bench at tt, 27 °C, VC 4.5 V and a 1.8 V rail printed the same figures to the last digit on both, in 27.3 s before and 17.1 s after, each on one core while other simulations used other cores. The cases soa-run-fets, soa-run-resistor and soa-run-capacitor of `tests/soa.test` compare the loop with the table's check on 400 drawn points for each kind of device.

## Sequences

The tran bench waits 12 µs from the supplies to EN, with the step limited to 5 ns for the whole run. The wait is 67 % of the Newton iterations of the run without capacitance and 34 % of the run with 100 nF (tt, 27 °C, VC 4.5 V, 1.8 V rail). Starting the run from an operating point with the supplies standing, and EN 1 µs after it, cut the two runs from 6.8 and 13.5 s to 2.7 and 7.8 s of ngspice, in single runs on a loaded machine. It was not adopted, because figures moved by more than 0.1 %: at the end with 100 nF, t90 of EN rising by 3.1 %, t90 of SEL rising by 1.6 % and the BOOT charge of the first select edge by 2.6 %, and at the end without capacitance vsg by up to 0.13 % and t90 by up to 0.26 %. Either the driver's state 11 µs after the supplies has not yet settled, or the operating point finds another state. Which state the datasheet's condition for EN should name is left to the tran bench's own issue, and the sequences are unchanged.

The step and unpowered benches wait 2 µs before their events, and their phases last as long as the limiter and the gate hold need.

## Test suite

The test files now run in parallel, one tclsh for each, as many at once as `nproc` gives, and each in a scratch folder of its own under build/tests. The cases of the step and unpowered benches moved from `tests/tran_run.test` into `tests/step_run.test`, so that the longest file, `tests/tran_run.test`, runs the tran bench alone on the schematic and on faulty copies (89 s on two cores). The stage took 249 s on 8 cores before and 126 s after.

## Projection of all six configurations

The configurations are mux2, mux4 and the bootstrap pad cell, each on SKY130 and SG13G2. Once its layout exists, each row of a configuration is held to the extracted netlist, with the same runs as the table above. The projection takes the measured core time of mux2_sky130 after this note and scales it by the factors in the table. None of the factors is measured yet, and each is stated so that it can be replaced by a measurement.

| Configuration | Factor on mux2_sky130 | Basis |
|---|---|---|
| mux2_sky130 | 1 | measured |
| mux2_sg13g2 | 1 | stacks of three devices give about 1.5 times the devices, and the SG13G2 models load in 0.2 s against about 7 s |
| mux4_sky130 | 2.5 | twice the devices in every copy, and the plan's tran sequence of 1020 ns against 620 ns, about 2 times for dc and 3.3 times for tran |
| mux4_sg13g2 | 2.5 | as mux4_sky130 |
| bootpad_sky130 | 0.1 | a pad cell with a few devices and a few benches |
| bootpad_sg13g2 | 0.1 | as bootpad_sky130 |
| Sum | 7.2 | |

The extracted netlist multiplies every run. One 100 ns transient of the switch pair spent 8.8 s in its transient on the netlist of Magic's full resistance extraction (4828 resistors, the note SKY130 switch pair, section Extraction and run time) and 0.025 s on its schematic (`benches/pairstep.spice` on build/sky130/netlist/pair.spice at tt, 27 °C, one core). The full extraction is therefore out of the question in CI, and the layout step needs a merged-finger netlist whose run costs a small multiple X of the schematic's.

| Machine | Budget | Six configurations after this note | Largest X that fits |
|---|---|---|---|
| 8 cores, 60 minutes | 400 core-minutes | 1148 core-minutes | 0.35 |
| 2 cores, 120 minutes | 200 core-minutes | 1148 core-minutes | 0.17 |

The projection does not fit either budget, even with the extracted netlist as cheap as the schematic. The pending list holds the rows bss:ci:two_cores and bss:ci:six_configurations with these figures.
