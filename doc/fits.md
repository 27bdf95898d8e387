# Device fits

`bieswitchsizer fit --kit KIT` simulates unit devices of a kit at every process corner and at -40, 27 and 125 °C, and writes the tables that the sizing reads. The committed tables are `fits/sky130.tcl` and `fits/sg13g2.tcl`. `make fits` writes fresh ones to `build/KIT/fits.tcl` and fails when they differ from the committed files.

## Runs

Each corner is one ngspice process, which loads the corner's models once and runs every sweep at the three temperatures. The models are loaded as signoff loads them. On SKY130 that is the process section of the combined library with the resistor and capacitor files of the corner swapped in. On SG13G2 it is the sections mos_CORNER of cornerMOShv.lib and res_CORNER of cornerRES.lib. The resistor corner follows the process corner as in the locked specification.

| Corner | SKY130 resistor corner | SG13G2 resistor corner |
|---|---|---|
| tt | typical | res_typ |
| ss | high | res_wcs |
| ff | low | res_bcs |
| sf | high | res_wcs |
| fs | low | res_bcs |

The five runs go to a pool of workers. The pool's size is a count, by default the number of cores that `nproc` reports, and `--jobs N` sets it. Each worker has its own run folder under `build/KIT/fit/`, and each run names its data files after its corner, because one worker runs several corners in turn. Every ngspice run uses one thread. A line of progress is printed as each run ends.

Values are written with four significant digits, so that runs on different machines agree. An off current below 1 fA per µm is written as 0, because below that the value is solver noise.

A run stops the command, and leaves every earlier output as it was, when the kit is unknown, the kit table is garbled or lacks a key, a sweep is empty, ngspice is not on PATH, a run exits non-zero or prints an error line, or a data file is missing, short or holds a value that is not a number. The output is written to a temporary name and renamed only when every corner has been read.

## Sweeps

Every device sits with its body at VSS unless the table says otherwise. Widths and lengths are in µm.

| Table | Device | Sweep | Unit |
|---|---|---|---|
| `ron_ohm_um` | nfet, W 20, one finger, L the least nfet length | VGS from half the least VC to the greatest VC, source from 0 V to the highest rail, 50 mV from drain to source | Ω·µm |
| `charge_pc_per_um` | the same nfet | gate ramped from VSS to the highest BOOT in 1 µs, source and drain held at 0 V, the lowest rail and the highest rail | pC per µm at each gate voltage |
| `driver_ua_per_um` | pfet, W 20, one finger, L the least pfet length, body at its source | VSG across the kit's range, drain VC minimum below the source | µA per µm |
| `diode_v` | diode-connected nfet of the diode geometry below | current from 10 nA to 100 µA, at each source voltage of the kit | V |
| `leakage_na_per_um` | the switch nfet with its gate at its source | drain from 0 V to the highest rail | nA per µm |
| `sheet_ohm`, `head_ohm` | the kit's resistor at each width the rules allow, L 10 and 50 | 0.1 V across, body at VSS | Ω per square of drawn width, Ω per end |

The figures of the sweeps come from the kit tables.

| Quantity | SKY130 | SG13G2 |
|---|---|---|
| nfet, pfet, resistor | nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po | sg13_hv_nmos, sg13_hv_pmos, rhigh |
| Least nfet and pfet length | 0.5, 0.5 | 0.6, 0.5 |
| VC range | 4.5 to 5.5 V | 3.0 to 3.6 V |
| Rail range | 1.8 to 4.5 V | 1.2 to 3.3 V |
| Highest BOOT | 10.0 V | 6.9 V |
| VGS steps of the on-resistance sweep | 0.25 V, 14 values | 0.15 V, 15 values |
| Source steps | 0.5 V, 10 values | 0.3 V, 12 values |
| Gate charge steps | 0.5 V, 21 values | 0.3 V, 24 values |
| Driver VSG | 1.0 to 5.5 V in 0.25 V | 1.0 to 3.6 V in 0.2 V |
| Fitted diode geometry | W 5, L 1, body at its source (deep n-well) | W 5, L 0.6, body at VSS |
| Diode source voltages | 0 V | 0, 1.5, 3.0, 4.5 and 6.0 V |
| Resistor widths | 0.35, 0.69, 1.41, 2.85, 5.73 (the kit's only widths) | 0.5 (rule Rhi.a), 1, 2, 4 |

A diode-connected nfet of another width and length is read from the diode fit at its current scaled by the fitted W/L over its own (`bss::fit::scaled_diode_v`), which leaves out the narrow-width and short-channel differences between the geometries. A scaled current outside the fitted range fails. The clamp voltage of the SKY130 driver, BOOT less Pn, is n_clamp reference diodes at the reference current plus the follower's gate-source voltage at its own current, each read in this way (`bss::fit::clamp_v`). It needs a diode fitted with its body on its source, as each clamp device has.

The head resistance is the intercept per end of a straight line through the two lengths, so it also carries the model's length offset. For the narrowest res_xhigh_po widths that offset outweighs the head, and the head is negative (-106.6 Ω at 0.35 µm, tt, 27 °C). A resistor of any length is `sheet × L / W + 2 × head`, which is exact for both kits' models at small bias. The voltage coefficient of the resistors is not in the fit.

The off-current sweep has no source or drain area, so the junction leakage of the models is not in it.

ngspice applies no temperature coefficient to the body of res_xhigh_po, whose resistance the card writes as an expression of its terminal voltages. The SKY130 sheet resistance is therefore the same at -40, 27 and 125 °C (2083 Ω per square at 1.41 µm, tt), although the card's coefficients give about 22 % less at 125 °C. The sign-off runs use the same simulator and see the same values, so the sizing must carry the card's coefficient by calculation (Design review, row 5.1). The SG13G2 rhigh fit falls with temperature as its card says.

## Results

The figures below are read from the committed fits with `bss::fit`. Ron·W is taken at the ss corner, 125 °C, VGS equal to the least VC and the source at the highest rail, which is the case that sets the switch width.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Ron·W at ss, 125 °C, VC minimum, highest rail | 3054 Ω·µm | 4172 Ω·µm |
| Worst Ron·W at that bias over every corner and temperature | 3054 Ω·µm (ss, 125 °C) | 4172 Ω·µm (ss, 125 °C) |
| Best Ron·W at that bias | 1668 Ω·µm (ff, -40 °C) | 1826 Ω·µm (ff, -40 °C) |
| Diode VGS at 10 µA, tt, -40 °C | 1.026 V | 0.7869 V |
| Diode VGS at 10 µA, tt, 27 °C | 0.9731 V | 0.7609 V |
| Diode VGS at 10 µA, tt, 125 °C | 0.8929 V | 0.7101 V |
| Worst off current at the highest rail | 0.7933 nA per µm (sf, 125 °C) | 0.02312 nA per µm (ff, 125 °C) |

For these SKY130 devices the sf section behaves as a fast nfet and a slow pfet, and fs the reverse, although the combined library's header names sf as slow N and fast P. At 125 °C and VC minimum the fits give Ron·W of 2830 Ω·µm at sf against 3044 Ω·µm at fs, and at 27 °C and VSG 3 V a driver current of 132.8 µA per µm at sf against 153.9 µA per µm at fs. The worst off current of SKY130 is at sf.

The SKY130 off current is large beside the ioff row of 1 µA. A single device of 2200 µm would leak 1.75 µA at sf, 125 °C with 4.5 V across it. In the off pair the two devices are in series with their shared source floating, so the pair is expected to leak much less. This is not simulated here. The dc bench of the mux2 measures it.

## Checks

Each kind of fit is compared at one point per kit with a second ngspice simulation made another way (tests/fit_second.test, run by `make test`). The tolerances are tight enough that a factor of 2 or a swapped sign fails.

| Kind | Second simulation | Point | SKY130 fit, second | SG13G2 fit, second | Allowed |
|---|---|---|---|---|---|
| Ron·W | 200 µm, two fingers, operating point | ss, 125 °C, VC minimum, highest rail | 3054, 3048.2 Ω·µm | 4172, 4227 Ω·µm | 1 % |
| Off current | 100 µm, five fingers, operating point | ss, 125 °C, highest rail | 0.08244, 0.08282 nA per µm | 0.00289, 0.002855 nA per µm | 5 % |
| Gate charge | 100 µm, five fingers, gate charged by 10 µA, Q = I·t | tt, 27 °C, gate at 3 V, source 0 V | 0.004765, 0.004814 pC per µm | 0.008261, 0.007732 pC per µm | 3 % |
| Driver current | 100 µm, five fingers, operating point | tt, 27 °C, VSG 3 V | 143.3, 143.27 µA per µm | 146.4, 146.4 µA per µm | 3 % |
| Diode voltage | four times the width at four times the current | tt, 27 °C, 10 µA | 0.9731, 0.9673 V | 0.7609, 0.7707 V | 5 mV |
| Resistor | the third width at L 25 | tt, 27 °C | 36981, 36976 Ω | 17792, 17788 Ω | 1 % |

Four of the twelve comparisons miss their tolerance and stand in the pending list as listed misses of the tests. Each miss is a difference of geometry in the models, not of method. On SG13G2 Ron·W at fingers of 100 µm is 1.3 % lower than at one finger of 20 µm, the gate charge per µm of five fingers is 6.8 % lower than of one, and the diode voltage moves by 5.8 mV on SKY130 and 9.8 mV on SG13G2 between widths of 5 and 20 µm at equal current density. The sizing must therefore take the switch at the finger geometry that the layout draws, or carry these differences as margins.

A test with one worker (tests/fit_command.test) checks that a fit whose corners all run in one folder equals the committed fits. Without the corner in each data file's name, every corner read the data of the last corner that ran in the folder.

The hand calculations of Ron·W, the diode voltage and the resistor sheet and head are given in the note Hand values of the device fits, and tests/fit_hand.test holds the committed fits to within 25 % of them.

| Figure | SKY130 fit, hand | SG13G2 fit, hand |
|---|---|---|
| Ron·W at ss, 125 °C, VC minimum, highest rail | 3054, 2939 Ω·µm | 4172, 3673 Ω·µm |
| Diode VGS at 10 µA, tt, -40 °C | 1.026, 1.052 V | 0.7869, 0.860 V |
| Diode VGS at 10 µA, tt, 125 °C | 0.8929, 0.937 V | 0.7101, 0.770 V |
| Sheet at tt, 27 °C (1.41 µm, 1 µm) | 2083, 2072 Ω | 1478, 1417 Ω |
| Head at tt, 27 °C (1.41 µm, 1 µm) | 24.22, 24.5 Ω | 80, 80 Ω |
