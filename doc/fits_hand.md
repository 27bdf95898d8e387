# Hand values of the device fits

The command `bieswitchsizer fit` derives device figures from ngspice sweeps of unit devices. This page works out the same figures as written calculations, so that every fit can be checked against a number that does not come from a simulator. A fit agrees with its hand value when the two lie within 25 %.

Each hand value rests on the kit's documented figures where this machine holds them, and on the model card of the named corner otherwise. For SG13G2 the document is the SG13G2 Process Specification Rev. 1.2. SKY130 has no process document here, so its values rest on the model card alone. SKY130 card files lie under `$PDK_ROOT/sky130A/libs.tech/combined/continuous`, and SG13G2 card files under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`. The PSP 103 expressions used for SG13G2 are those of the kit's Verilog-A source in `PSP103_module.include` and `PSP103_macrodefs.include`.

| Figure | Kit | Device and size | Corner | Temperature | Bias |
|---|---|---|---|---|---|
| Ron·W | SKY130 | nfet_g5v0d10v5, W 20 µm, L 0.5 µm, nf 1 | ss | 125 °C | VGS 4.5 V, VDS 50 mV, source at 4.5 V, body at 0 V |
| Ron·W | SG13G2 | sg13_hv_nmos, W 20 µm, L 0.6 µm, ng 1 | mos_ss | 125 °C | VGS 3.0 V, VDS 50 mV, source at 3.3 V, body at 0 V |
| VGS | SKY130 | nfet_g5v0d10v5, W 5 µm, L 1 µm, nf 1 | tt | −40 °C and 125 °C | 10 µA, drain on gate, body on source |
| VGS | SG13G2 | sg13_hv_nmos, W 5 µm, L 0.6 µm, ng 1 | mos_tt | −40 °C and 125 °C | 10 µA, drain on gate, source and body at 0 V |
| Rsq and Rhead | SKY130 | sky130_fd_pr__res_xhigh_po, W 1.41 µm | tt | 27 °C | small signal |
| Rsq and Rhead | SG13G2 | rhigh, W 1 µm | res_typ | 27 °C | small signal |

## Switch on-resistance

Ron·W is the resistance of one device with 50 mV from drain to source, multiplied by its drawn width of 20 µm. The source sits at the highest rail and the body at 0 V, so the whole rail appears as source-to-body bias.

### SKY130

The device falls in bin `nhv_model.7` of `models_fet.spice`, which covers 0.5 µm ≤ L < 0.6 µm and W ≥ 20 µm. Every parameter below comes from that bin unless its source names another file. A binned parameter is P0 + PL/Leff. In section ss the card changes this device only through `delvto` and the poly and active critical dimensions.

    VT  = VTH0 + delvto + γ·(√(Φs + VSB) − √Φs) + K2·VSB + k1·(√(1 + lpe0/Leff) − 1)·√Φs + (KT1 − KT2·VSB)·(T/Tnom − 1)
    μ   = U0·(T/Tnom)^UTE / (1 + (UA − UC·VSB)·E + UB·E²),  E = (VGS + VT)/toxe
    Ron = Leff / (Weff·μ·Cox·(VGS − VT − VDS/2)) + Rdsw/Weff + 2·nrs·rsh

| Name | Value | Source |
|---|---|---|
| Leff | 0.3580 µm | L − 2·`lint`, where `lint` is 76.51 nm less `sw_polycd` of 5.5 nm in `parameters_fet_ss.spice` |
| Weff | 19.912 µm | W − 2·`wint`, where `wint` is 21.35 nm plus `sw_activecd` of 22.5 nm in `parameters_fet_ss.spice` |
| Tnom | 30 °C | `tnom` |
| T/Tnom − 1 | 0.3134 | 398.15 K over 303.15 K |
| Φs | 0.8188 V | 0.4 V + (kT/q)·ln(`ndep`/ni) at Tnom, with `ndep` 1.7·10¹⁷ cm⁻³ and ni 1.85·10¹⁰ cm⁻³ |
| VTH0 | 0.8077 V | `vth0` 0.801361 V and `lvth0` |
| delvto | 0.0484 V | subcircuit `delvto` with `sw_vth0_sky130_fd_pr__nfet_g5v0d10v5` of 0.02 V in `parameters_fet_ss.spice` |
| γ | 0.5519 V^½ | `k1` 0.88325 V^½ times √(1 + `lpeb`/Leff), with `lpeb` −0.2182 µm |
| K2 | −0.03254 | `k2` and `lk2` |
| lpe0 term | 0.0274 V | `lpe0` 25 nm |
| KT1 | −0.3535 V | `kt1` and `lkt1` |
| KT2 | −0.01915 | `kt2` |
| VT at 125 °C | 1.427 V | the body term is 0.773 V, the K2 term −0.146 V and the temperature term −0.084 V |
| U0 | 0.04849 m²/V·s | `u0` and `lu0` |
| UTE | −1.292 | `ute` and `lute` |
| U0 at 125 °C | 0.03410 m²/V·s | U0·(T/Tnom)^UTE |
| UA at 125 °C | 7.51·10⁻¹⁰ m/V | `ua`, `lua`, `ua1` and `lua1` |
| UB at 125 °C | 2.11·10⁻¹⁸ m²/V² | `ub`, `lub`, `ub1` and `lub1` |
| UC at 125 °C | 4.75·10⁻¹¹ m/V² | `uc` and `uc1` |
| toxe | 11.6 nm | `toxe`, which the ss section leaves unchanged |
| Cox | 2.977 mF/m² | `epsrox` 3.9 over `toxe` |
| E | 5.11·10⁸ V/m | (VGS + VT)/toxe |
| μ | 0.01868 m²/V·s | the mobility denominator is 1.826 |
| Rdsw | 688.6 Ω·µm | `rdsw` 724.62 Ω·µm with `prwg` 0.048 V⁻¹ at VGS − VT and `prwb` 0.05626 V^−½ at VSB |
| rsh | 447.96 Ω | subcircuit `swx_nrds`, which is 89.1·nf/w + 443.5 with w in µm |
| nrs, nrd | 0.007 each | subcircuit default 0.14/w |

The channel is taken as strongly inverted and linear, with the effective gate drive of the card equal to VGS − VT. Short-channel roll-off is absent because `dvt0` is 0, and the narrow-width and DIBL terms stay below 2 mV at this size, so they are left out. Velocity saturation is left out because VDS is 1.5 % of Esat·Leff, which is 3.37 V here. Because `rdsmod` is 0, `rdsw` is the internal source and drain resistance together, while the subcircuit adds `rsh`·`nrs` at each end outside the device.

| Part | Resistance | Times 20 µm |
|---|---|---|
| channel | 106.1 Ω | 2122 Ω·µm |
| Rdsw/Weff | 34.6 Ω | 692 Ω·µm |
| diffusion at both ends | 6.27 Ω | 125 Ω·µm |
| Ron·W | 146.9 Ω | 2939 Ω·µm |

### SG13G2

The SG13G2 Process Specification Rev. 1.2, section 2.4, gives a threshold of 0.70 V at L 0.45 µm (VTNHV10x045) and 0.69 V at L 10 µm (VTNHV10x10), both for the typical process at 27 °C without body bias. Interpolated in 1/L, this gives VT0 = 0.697 V at L 0.6 µm. The specification gives no mobility, body factor or temperature coefficient for this device. These, and the step from typical to slow, come from the PSP 103 card `sg13g2_hv_nmos_psp` in `sg13g2_moshv_parm.lib`, scaled by the factors of section mos_ss of `cornerMOShv.lib`. The card threshold is written as

    VTcard(T, VSB, VGB) = STVFB·(T − TR) + ΦB(T) + γ·k·√(ΦB(T) + VSB),  k = √(1 + DNSUB·VGB)

and the hand threshold is the specification value moved by the card's difference between the case and the reference.

    VT   = VT0 + VTcard(mos_ss, 125 °C, 3.3 V, 6.3 V) − VTcard(mos_tt, 27 °C, 0 V, VT0)
    Ron  = Rxcor·(Gmob/(β·qi) + 2·RS·ρb/(1 + RSG·qi))
    qi   = VGS − VT − VDS/2,  qb = γ·k·√(ΦB + VSB)
    Gmob = 1 + (MUE·Eeff)^THEMU + CS·(qb/(qb + qi))²,  Eeff = 10⁻⁸·(Cox/εsi)·(qb + η·qi)
    Rxcor = (1 + 0.2·XCOR·VSB)/(1 + XCOR·VSB),  ρb = 1/(1 − RSB·VSB)

| Name | Value | Source |
|---|---|---|
| VT0 | 0.697 V | SG13G2 Process Specification Rev. 1.2, section 2.4 |
| LE | 0.5019 µm | L + `lvaro`·(1 + `lvarl`·1 µm/L) − 2·`lap` |
| WE | 19.94 µm | W − 2·`wot` |
| TR | 27 °C | `tr` |
| TOX | 7.723 nm | `toxo` 7.4256 nm times `sg13g2_hv_nmos_toxo` 1.04 of mos_ss |
| Cox | 4.471 mF/m² | `epsroxo` 3.9 over TOX |
| NEFF | 1.055·10²³ m⁻³ | `nsubo` 1.8552·10²³ m⁻³ with `nsubw`, `fol1` and `fol2` at LE, where `npckw` removes the pocket term `npck` at this width |
| γ | 0.4203 V^½ in mos_ss, 0.4042 V^½ in mos_tt | √(2·q·εsi·NEFF)/Cox with εsi = 11.8·ε0 |
| DPHIB | −0.0604 V in mos_ss, −0.0903 V in mos_tt | `dphibo`, `dphibl`, `dphibw` and `dphiblw` with their corner factors |
| ΦB | 0.628 V in mos_ss at 125 °C, 0.753 V in mos_tt at 27 °C | 2φF + DPHIB with the band gap and intrinsic density of the PSP 103 source at NEFF |
| STVFB | 1.167 mV/K | `stvfbo`, `stvfbl`, `stvfbw` and `stvfblw` |
| k | 1.078 at VGB 6.3 V, 1.009 at VGB 0.697 V | `dnsubo` 0.025686 V⁻¹ |
| VTcard | 1.641 V for the case, 1.107 V for the reference | formula above |
| VT | 1.231 V | formula above |
| β at 125 °C | 5.346 mA/V² | Cox·`uo`·(WE/LE)·(GWE/GPE)·(TR/T)^STBET with `uo` 0.046687 m²/V·s, GPE 0.9479 from `fbet1`, `lp1`, `fbet2` and `lp2`, GWE 0.9818 from `betw1` and `betw2`, and STBET 1.678 from `stbeto` with its length and width terms |
| MUE at 125 °C | 0.9007 m/V | `mueo` 0.85058 m/V times `sg13g2_hv_nmos_mueo` 1.167 of mos_ss, with `muew` and `stmueo` |
| THEMU at 125 °C | 2.130 | `themuo` and `stthemuo` |
| CS at 125 °C | 0.4719 | `cso`, `csl`, `csw`, `cslw` and `stcso` |
| η | 0.5353 | half of `fetao` |
| XCOR at 125 °C | 0.01609 V⁻¹ | `xcoro`, `xcorl`, `xcorw` and `stxcoro` |
| RS at 125 °C | 16.33 Ω per side | `rsw1` 407.81 Ω times `sg13g2_hv_nmos_rsw1` 0.788 of mos_ss, over WE in µm, with `rsw2` and `strso` |
| RSG | 0.1099 V⁻¹ | `rsgo` |
| RSB | −0.00254 V⁻¹ | `rsbo` |

The specification threshold was measured at W 10 µm and is used for the 20 µm and 5 µm devices without a width correction. The quantum-mechanical and poly-depletion corrections of the card are left out of the threshold differences. Cox comes from the card's `toxo` and not from the specification's 7.5 nm (TGOX1PW, section 2.16), because the card's `uo` was fitted together with `toxo`. Velocity saturation, channel-length modulation and the diffusion part of the inversion charge are left out.

With qi = 1.744 V and qb = 0.898 V, Eeff is 0.784 MV/cm and Gmob is 1 + 0.476 + 0.055 = 1.531, while Rxcor is 0.960.

| Part | Resistance | Times 20 µm |
|---|---|---|
| channel | 157.6 Ω | 3151 Ω·µm |
| series resistance of both ends | 26.1 Ω | 522 Ω·µm |
| Ron·W | 183.6 Ω | 3673 Ω·µm |

## Gate voltage of the diode-connected device

The device carries 10 µA with its drain tied to its gate, so it runs in saturation. Both kits use the square law with a bulk-charge factor α, and the mobility depends on the gate drive, so each result is found by repeating the calculation until VGS stops changing.

### SKY130

The device falls in bin `nhv_model.25` of `models_fet.spice`, which covers 1 µm ≤ L < 2 µm and 5 µm ≤ W < 7 µm. A binned parameter is P0 + PL/Leff + PW/Weff + PP/(Leff·Weff). In section tt `delvto` is 0 and the critical dimensions are nominal.

    VT  = VTH0 + k1·(√(1 + lpe0/Leff) − 1)·√Φs + KT1·(T/Tnom − 1)
    VGS = VT + √(2·α·ID·Leff / (μ·Cox·Weff)),  α = 1 + γ/(2·√Φs)
    μ   = U0·(T/Tnom)^UTE / (1 + UA·E + UB·E²),  E = (VGS + VT)/toxe

| Name | Value | Source |
|---|---|---|
| Leff | 0.8470 µm | L − 2·`lint` with `lint` 76.51 nm |
| Weff | 4.9573 µm | W − 2·`wint` with `wint` 21.35 nm |
| VTH0 | 0.7943 V | `vth0` 0.751772 V with `lvth0`, `wvth0` and `pvth0` |
| lpe0 term | 0.0117 V | `lpe0` 25 nm, `k1` 0.88325 V^½ and Φs 0.8188 V |
| γ | 0.7610 V^½ | `k1` times √(1 + `lpeb`/Leff) |
| α | 1.421 | formula above |
| KT1 | −0.37273 V | `kt1` |
| U0 | 0.04327 m²/V·s | `u0` with `lu0`, `wu0` and `pu0` |
| UTE | −1.2986 | `ute` |
| UA at 30 °C | 3.55·10⁻¹¹ m/V | `ua` with `lua`, `wua` and `pua` |
| UB at 30 °C | 1.571·10⁻¹⁸ m²/V² | `ub` with `lub`, `wub` and `pub` |
| UA1 | 3.0044·10⁻⁹ m/V | `ua1` |
| UB1 | −3.7525·10⁻¹⁸ m²/V² | `ub1` |

Output conductance, DIBL and series resistance are left out. At 10 µA the overdrive is only 0.16 V to 0.25 V, so the device sits at the edge of moderate inversion and the square law is the largest approximation here.

| Quantity | −40 °C | 125 °C |
|---|---|---|
| T/Tnom − 1 | −0.2309 | 0.3134 |
| VT | 0.8920 V | 0.6892 V |
| U0 at T | 0.06085 m²/V·s | 0.03037 m²/V·s |
| mobility denominator | 0.958 | 1.145 |
| μ·Cox·Weff/Leff | 1.107 mA/V² | 0.462 mA/V² |
| VGS − VT | 0.160 V | 0.248 V |
| VGS | 1.052 V | 0.937 V |

### SG13G2

The threshold is built as for the on-resistance, from the specification value VT0 = 0.697 V and the card of section mos_tt, here at VSB 0 and VGB equal to VGS. The bulk-charge factor and the mobility factor use the same card expressions, with the mobility taken at the mid-channel charge qi = (VGS − VT)/2.

    VT   = VT0 + VTcard(mos_tt, T, 0 V, VGS) − VTcard(mos_tt, 27 °C, 0 V, VT0)
    VGS  = VT + √(2·α·ID·Gmob/β),  α = 1 + γ·k/(2·√ΦB),  qb = γ·k·√ΦB

| Name | Value | Source |
|---|---|---|
| LE | 0.5019 µm | as for the on-resistance |
| WE | 4.94 µm | W − 2·`wot` |
| Cox | 4.650 mF/m² | `toxo` 7.4256 nm, factor 1.0 in mos_tt |
| NEFF | 1.047·10²³ m⁻³ | as for the on-resistance, at this width |
| γ | 0.4026 V^½ | as for the on-resistance |
| DPHIB | −0.0933 V | mos_tt factors |
| STVFB | 1.160 mV/K | as for the on-resistance, at this width |
| VTcard at the reference | 1.101 V | formula above |
| β at 27 °C | 2.144 mA/V² | Cox·`uo`·(WE/LE)·(GWE/GPE) with GPE 0.9466 and GWE 0.9501, and STBET 1.669 |
| MUE at 27 °C | 0.9135 m/V | `mueo` times `sg13g2_hv_nmos_mueo` 1.078 of mos_tt, with `muew` |
| CS at 27 °C | 0.6474 | `cso`, `csl`, `csw` and `cslw` |

DIBL, channel-length modulation, velocity saturation and series resistance are left out. The card's DIBL term (`cfl`) alone would lower VGS by about 9 mV. The overdrive is only 0.12 V to 0.15 V, so this device too sits at the edge of moderate inversion.

| Quantity | −40 °C | 125 °C |
|---|---|---|
| ΦB | 0.847 V | 0.595 V |
| VT | 0.740 V | 0.618 V |
| α | 1.221 | 1.264 |
| β | 3.269 mA/V² | 1.338 mA/V² |
| MUE and THEMU | 0.9956 m/V and 2.997 | 0.8297 m/V and 2.130 |
| CS | 1.234 | 0.3145 |
| Gmob | 1.923 | 1.217 |
| VGS − VT | 0.120 V | 0.152 V |
| VGS | 0.860 V | 0.770 V |

## Resistor sheet and head resistance

Both figures are referred to the drawn size, so that a resistor of drawn length L and width W has R = Rsq·L/W + 2·Rhead. Rsq is therefore the resistance per square of drawn width, and Rhead holds everything that does not grow with length, at each end. Both are small-signal values at 27 °C.

### SKY130

The card is the subcircuit `sky130_fd_pr__res_xhigh_po` in `models_resistors.spice`, with the sheet value of `parameters_res_nom.spice`.

| Name | Value | Source |
|---|---|---|
| Rs | 2000 Ω per square of effective width | `sw_sky130_fd_pr__res_xhigh_po_rs` |
| weff | 1.354 µm | w − 0.056 µm + 2·`sw_polycd`, which is 0 in tt |
| length offset | −0.0592 µm | `leff` = l − 0.0592 µm |
| body temperature coefficients | −2.47·10⁻³ K⁻¹ and 2.7·10⁻⁶ K⁻² from 25 °C | model `resbody`, where tc1 = −1.47·10⁻³ − 5·10⁻⁷·Rs |
| Rs at 27 °C | 1990.1 Ω | formula above |
| head resistor | 68.09 Ω at 25 °C | `rhead0` = 188.2/(weff + 1.41) with `sw_poly_head_res` 1.0 |
| head temperature coefficients | −4.3·10⁻⁴ K⁻¹ and −1.3·10⁻⁵ K⁻² from 25 °C | model `reshead` |

The voltage and substrate coefficients of the body are taken at zero bias, where they equal 1. The head resistor of the card is 68.03 Ω at 27 °C, but the length offset takes 0.0296 µm of body, or 43.5 Ω, off each end when the resistance is referred to the drawn length.

    Rsq   = 1990.1 Ω · 1.41 µm / 1.354 µm = 2072 Ω
    Rhead = 68.03 Ω − 1990.1 Ω · 0.0296 µm / 1.354 µm = 24.5 Ω

### SG13G2

The SG13G2 Process Specification Rev. 1.2, section 2.9, gives the figures of rhigh. Its Attachment A defines them, with A.i for the sheet resistance and line width delta and A.ae for the metal-to-body resistance.

| Name | Value | Source |
|---|---|---|
| RSRHIGH | 1360 Ω | section 2.9, target |
| DWRHIGH | −40 nm | section 2.9, target |
| RCRHIGH | 80 Ω·µm per end | section 2.9, divided by the resistor width as in A.ae |

A.i defines the body as Rs·L/(W + ΔW). The contact plugs add less than 1 Ω each by A.ae and are left out. The specification's reference temperature is 300 K, so no temperature correction applies at 27 °C.

    Rsq   = 1360 Ω · 1 µm / (1 µm − 0.04 µm) = 1417 Ω
    Rhead = 80 Ω·µm / 1 µm = 80 Ω

| Figure | SKY130 xhigh_po, W 1.41 µm | SG13G2 rhigh, W 1 µm |
|---|---|---|
| Rsq per square of drawn width | 2072 Ω | 1417 Ω |
| Rhead per end | 24.5 Ω | 80 Ω |
