# Switch pair

## Design

The switch pair is the power path of one channel. Two nfet_g5v0d10v5 devices are placed in series between COM and OUT, with their sources joined at S and their gates joined at G. The devices face each other, so neither body diode can carry current from COM to OUT while G is low. Both bodies are tied to VSS, the lowest potential of the block, so every source and drain junction stays reverse biased for rails of 0 V and above.

| Port | Direction | Function |
|---|---|---|
| COM | inout | common node, shared by every channel of the multiplexer |
| OUT | inout | the channel's output rail |
| S | inout | joined sources, brought out for the gate hold resistor of the driver |
| G | input | joined gates, driven from the bootstrap rail |
| VSS | inout | substrate and both bodies |

S is a port because the driver of the channel ties its gate hold resistor from G to S.

## Hand calculation

The size file `sizes/sky130.tcl` holds the values of the calculation below until the sizing command writes it. The calculation uses the on-resistance per micrometre of width of the switch device at its worst case in the specification, which is the slow corner, 125 °C, VC 4.5 V and a rail of 4.5 V. The device source sits at the rail with its body at VSS, so the body effect is included. The deck `benches/ronw.spice` (run by `make ronw`) gives these values for a 100 µm device with 50 mV across it.

| Gate to source | Ron·W |
|---|---|
| 4.5 V, the gate at COM + VC | 3053 Ω·µm |
| 3.7 V, the gate one diode drop below BOOT | 3598 Ω·µm |

The pair bench holds the gate at COM + VC, but the driver of the channel will hold the gate about one diode drop below BOOT to respect the gate limit under load. The size is therefore chosen at 3.7 V. The pair resistance is twice the device resistance. A margin of 5 % is kept for mismatch and 0.5 Ω for the wiring that extraction adds, which gives

    W ≥ 1.05 · 2 · 3598 Ω·µm / (4.0 Ω − 0.5 Ω) = 2159 µm

The width is rounded up to whole fingers of 100 µm.

| Size | Value |
|---|---|
| w_switch_um | 2200 |
| l_switch_um | 0.5 |
| fingers_switch | 22 |

The same calculation at the gate drive of the pair bench (3053 Ω·µm) predicts 2.78 Ω on the schematic at the worst case. The schematic simulation by signoff at that case gives 2.80 Ω.

## Layout

The generator `layout/sky130/pair.tcl` reads the size file and draws the pair with the kit's device generator for nfet_g5v0d10v5. Both devices share each diffusion strip, whose contact columns repeat COM, S, OUT, S. Every S column is the source of one finger of each device, so the series current crosses S inside the diffusion and never in metal. The pair is split into strips narrow enough that every finger lies within 15 µm of a p-tap (rule LU.2). With 22 fingers per device this gives two strips of 22 fingers each, every strip inside its own p-tap guard ring tied to VSS.

Horizontal straps of stacked met2 and met3 cross the strips and alternate between COM and OUT. COM straps reach a trunk on the left edge of the cell and OUT straps a trunk on the right, so COM and OUT lie on opposite sides and the 50 mA path crosses no narrow wire. The gate contacts of each strip sit on a met1 rail below its fingers, and the S columns join a met1 rail above them. Met2 buses join the rails of the strips across the guard rings.

Every wire of the 50 mA path is sized for the kit's average current density at a junction temperature of 125 °C. The kit's technology LEF gives the densities at 90 °C only, so they are carried to 125 °C by Black's equation with an activation energy of 0.9 eV and a current exponent of 2, a factor of 0.28. The widths and counts below are those that `make layouts` prints for the committed sizes.

| Wire | Density at 125 °C | Drawn |
|---|---|---|
| drain column, met1, 0.40 µm wide | 0.78 mA/µm | carries at most 0.28 mA between two straps of its net |
| strap, met2 and met3, 2.35 µm wide | 2.69 mA/µm | 8 straps of each net, 6.25 mA each |
| trunk, met2, met3 and met4, 10.89 µm wide | 4.59 mA/µm | 50 mA |
| via1 at a strap crossing | 0.081 mA per cut | 7 cuts for 0.57 mA, counted in the GDS |

The ports are labelled in the top cell, COM and OUT on met4 of the trunks, S and G on the met2 buses and VSS on the met1 of the guard ring.

## Results

The figures below come from `signoff run signoff/mux2_sky130.toml` in the CI run of `.ci/run` at commit 208e690 on 2026-12-19, which gave the same values as the run at commit e69c52b. The schematic value comes from `signoff sim signoff/mux2_sky130.toml pairron --schematic --corner ss --at temp=125 --at vc=4.5 --at vrail=4.5` at e69c52b.

| Figure | Value |
|---|---|
| drc | no violation |
| lvs | 2 devices and 5 ports match |
| area (pair.area_um2) | 6321 µm², 61.80 µm by 102.27 µm |
| wiring after extraction | 1179 fF and 4828 resistors |
| pair_ron, worst of 80 values | 3.327 Ω at ss, 125 °C, VC 4.5 V, rail 4.5 V (limit 4 Ω) |
| pair_ron, best of 80 values | 1.784 Ω |
| pair_ron on the schematic at the same case | 2.797 Ω |

## Extraction and run time

The extracted pair reads 0.53 Ω more than its schematic at the worst case. Magic joins each 100 µm finger to its wiring at a single terminal point. In the netlist that `signoff extract` writes, each of the 22 COM terminals reaches the metal of COM through 1.8 to 91 Ω, taking its resistors in parallel. In silicon the current enters along the whole finger through its contact column, so part of the extra 0.53 Ω is an effect of the extraction. signoff judges the extracted netlist, so the sizing must carry it. More and shorter fingers should reduce it, because each finger adds its lumped path in parallel, but this has not been tried.

One transient of the extracted pair (a gate step from VSS to 10 V, 100 ns, 1018 time points, one thread) was timed with `make pairstep` at commit e69c52b on 2026-12-19, with the machine otherwise idle. It took 16.4 s of wall time, of which 7.3 s went to loading the netlist and models and 8.8 s to the transient.

About 60 % of the transient time (5.4 s) is spent factoring the matrix, because Magic's resistance extraction ties every finger terminal to most nodes of its net. The tran bench of the mux2 runs about 400 ns on two pairs that share COM, so on this netlist it would take several times the 25 s that the plan's CI budget allows per run. The extracted mux2 therefore needs merged fingers before its tran bench runs in CI, either through wider fingers or through signoff's `extracted` setting. This is listed in `signoff/pending`.
