Changes to the plan
===================

The second review of the plan added the rules below to the plan (bieswitchsizer architecture), and a review of these changes amended them. Each section describes the part that carries a rule and lists the rows that measure it. These rows are the project's own, and they stand on the pending list until their benches exist. Figures name the stand-in deck that printed them. The decks are kept in ``benches/review``, named by the case and the kit, and ``make review`` runs them again. Every stand-in ran in ngspice 45 at 27 °C, on SKY130 at the tt corner and on SG13G2 at mos_tt. The failing cases themselves are listed in Design review, rows 2.1 to 2.5, and the findings on these changes in rows 3.1 to 3.9. The decks of that later review ran at the corner that each names.

Gate limit during a rail step
-----------------------------

The driver keeps Gn at most the switch gate limit less the headroom margin above the lower of COM and OUTn, at every instant. This includes a select change while a capacitor holds COM at a higher rail than the incoming output. BOOT then still sits VC above the old rail, so a gate that is referred to BOOT alone stands far above the new output. On SKY130 a step from 4.5 V to 1.8 V with 1 µF on COM put 7.31 V from gate to lower terminal on the incoming switch for 2.56 µs (deck case1_select_step, SKY130 tt).

The headroom device between BOOT and the driver pfet's source stays, and an active gate limiter is added beside it. The limiter compares Gn with the lower of COM and OUTn and drives a shunt device of its own from Gn to that lower terminal, so that it removes charge from the gate directly. An ideal limiter set to 5.0 V held the gate at 4.97 V above OUT1 while COM still discharged through the pair (deck case1_select_step_limit, SKY130 tt).

A limiter that acts only through the turn-off device is too slow. The gate slews at about 1.6 V/ns with a driver wide enough for t90 at the slow corner, and any overshoot then stays on the gate until the gate hold drains it. With a 32 µm driver at ff and -40 °C, even an instantaneous comparator acting through the 4/0.5 µm turn-off device let the gate reach 5.68 V above OUT1, and a bias of 3 µA let it reach 7.25 V with an 8 µm driver (decks limiter_slew_fast_cold_wide_driver and limiter_slew_fast_cold, SKY130). The comparator is therefore biased by a burst of current for a set time after each enable edge, and its response time is specified against the gate slew at ff, -40 °C and VC 5.5 V with the driver that meets t90 at the slow corner. It overrides the level shifter that drives the turn-off gate. While its channel is off or VDD is absent it draws no current from COM or OUTn, so that it adds nothing to ioff. Its standing current counts in iboot. The rail step bench runs a transistor-level limiter, never an ideal one.

A passive diode stack from Gn to OUTn is not used. It would have to stay off in the settled on state at VC maximum and 125 °C and still hold the driver's full current. Six diode-connected devices of 100 µm let 6.25 V through at the driver's peak current of 2.3 mA and drew 61 µA from BOOT once settled (deck case1_select_step_clamp, SKY130 tt). A clamp from Gn to Sn cannot serve either, because Sn sits above OUTn during the step.

The rail step bench holds OUT0 at the kit's highest rail and OUT1 at its lowest, puts 1 µF on COM with BOOT at COM + VC, and enables the channel of OUT0. It then selects OUT1 and afterwards OUT0 again. Each step lasts 300 ns after its SEL edge, because the gate stress peaked within 100 ns of the edge for every capacitor from 10 nF to 1 µF (deck case1_capacitor_sweep, SKY130 tt). The bench uses the soa probes and limit tables of the tran bench and prints the least margin over both steps.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Combinations
   * - rail_step_soa
     - step.soa_margin_v
     - at least 0 V
     - every corner, -40 and 125 °C, both ends of VC

The step also drove 1.22 A through the pair (deck case1_select_step, SKY130 tt), whose wiring is sized for an average of 50 mA. With a limited gate the pair still carried 0.78 to 1.37 A (decks limiter_slew, SKY130), and each step dissipates about 3.6 µJ in the pair and its wiring. No document of the kit gives a limit for such a pulse, so the peak pair current is printed as a stretch row until the driver issue settles whether the gate ramp itself must limit it.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Combinations
   * - rail_step_current
     - step.ipair_peak_a
     - at most 0.05 A (stretch)
     - every corner, -40 and 125 °C, both ends of VC

Pending rows until the bench and the limiter exist::

   mux2_sky130:spec:rail_step_soa  the rail step bench and the gate limiter are not built yet
   mux2_sg13g2:spec:rail_step_soa  the rail step bench and the gate limiter are not built yet

Gate limiter on SKY130
----------------------

On SKY130 the limiter is a stack of three diode-connected nfets from Gn towards OUTn, in series with a shunt nfet and a blocking nfet, and it has no comparator. The shunt's gate sits one weak-inversion gate drive above COM, set by a reference diode of the same kind that a small bias current from the driver's clamp stack feeds. The shunt current therefore grows exponentially with COM less OUTn, so that the stack holds Gn about three diode drops above OUTn while COM stands far above it, and the gate stands on a plateau below the gate limit in between. The blocking nfet's gate is Gn, so the limiter draws nothing from OUTn while the channel is off or VDD is absent. The note Gate limiter of the SKY130 driver gives its devices, its hand calculation and its runs.

It departs from the rule above in four ways. A comparator with an offset window is not needed, because the shunt's exponential law and the headroom device's diode law meet on a plateau that tracks temperature and process. The burst of bias after each enable edge is replaced by a lift capacitor from Gn to the shunt's gate, which makes the shunt strong while the gate first rises and draws its charge from the gate, not from BOOT. The shunt goes to OUTn only, because when COM is the lower terminal Gn is referred to BOOT and so to COM already. The limiter does not withhold the driver, which pours its full current into the stack until COM has come near OUTn. A rail step from 4.5 V to 1.8 V therefore draws about 10 nC from BOOT, 9.8 nC at sf, 125 °C and 11.4 nC at ff, -40 °C in copies of the step deck (the note Gate limiter of the SKY130 driver as it stood at commit 0c7d147, section Run record), which no row judges.

Two rows of the project's own judge the gate itself, because the row rail_step_soa also counts every transient forward bias of a body junction (Design review, row 5.6) and cannot show the limiter at work.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Combinations
   * - rail_step_gate
     - step.gate_v
     - at most 5.5 V
     - every corner, -40 and 125 °C, both ends of VC
   * - limiter_gate
     - limiter.limiter_gate_v
     - at most 5.5 V
     - every corner, -40 and 125 °C, both ends of VC and of the rail

The limiter bench raises COM above the enabled channel's output at 50 mV/µs, slowly enough for the limiter to follow, and prints the highest gate above the output over a mismatch of 0 V to 2.5 V.

Driver turn-off
---------------

A turn-off pfet connects BOOT to Pn. A level shifter referred to BOOT drives its gate, so that it conducts from the moment the channel is disabled and holds Pn at BOOT for as long as the channel stays off. The gate pull-down starts to conduct only after the turn-off device, so the driver is already off when Gn begins to fall. The device never holds more than the clamp voltage, so it is a single device on both kits. Its size and the delay of the pull-down are chosen in sizing step 5. On SKY130 the device is built as the section Turn-off device on SKY130 describes, which departs from this rule in the length of the hold and in the order of the device and the pull-down. The standing current of its level shifter in each state counts in iboot, and the sizing states the iboot sum for mux2 and mux4, where four channels share one BOOT and the same 40 µA. R1 at its lower bound of 143 kΩ already draws 31 µA with 4.5 V across it, and the gate hold about 5 µA, so R1 is raised before anything is added.

Without the turn-off device, only R1 raises Pn, and the BOOT current row and the VSG needed at the lowest BOOT make R1 at least 143 kΩ. With 0.3 pF at Pn and BOOT at 10 V, the driver stayed on for 46 ns against the pull-down, pushed up to 7.6 mA into it, and took 183 pC from BOOT per turn-off (deck case2_driver_turnoff, SKY130 tt). With a 4/0.5 µm turn-off device that conducts 2 ns ahead of the pull-down, the driver was off within 1.1 ns and the turn-off took 1.9 pC (deck case2_driver_turnoff_active, SKY130 tt).

The tran bench integrates the current of its BOOT source from each SEL edge to the next edge of SEL or EN, or to 200 ns after it, whichever comes first, and prints the result as qboot_pc. The sequence places its edges so that every window holds one turn-off and one turn-on. A window that held two SEL edges read 101 pC with a working turn-off device, against 53.0 pC and 46.5 pC for the two edges alone (deck boot_charge_windows, SKY130 tt). The incoming gate alone takes about 45 pC (deck case2_driver_turnoff, SKY130 tt), and 42.3 pC to 44.7 pC from the slow hot to the fast cold corner (decks gate_charge_slow_hot and gate_charge_fast_cold, SKY130). The limit of 100 pC passes that charge with room for corner spread and fails a driver that conducts into its pull-down.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Combinations
   * - boot_charge
     - tran.qboot_pc
     - at most 100 pC
     - every corner, -40 and 125 °C, both ends of VC and of the rail

Pending rows until the device and the bench exist::

   mux2_sky130:spec:boot_charge  the driver turn-off device and the tran bench are not built yet
   mux2_sg13g2:spec:boot_charge  the driver turn-off device and the tran bench are not built yet

Turn-off device on SKY130
-------------------------

On SKY130 the turn-off device conducts from the disable until the non-overlap stage reads the outgoing gate discharged, and not for the whole off state. Its level shifter is a kick device, an nfet from the turn-off gate Q to the channel's EN whose gate is the stage's CHARGED output, with three fitted diodes from BOOT to Q that limit the turn-off pfet's gate drive, a release resistor of 500 kΩ and a bypass capacitor from BOOT to Q. The kick conducts only while EN is low and the gate has not yet read discharged, so its timing needs no delay element, and it draws nothing from BOOT in a settled state. Once the kick ends, R1 alone holds Pn at BOOT for the rest of the off state, as before. The gate pull-down starts at the same edge as the kick, and not after it. The driver pfet then conducts into the pull-down only until the turn-off pfet has raised Pn, a few nanoseconds in the tran bench.

A turn-off device that holds Pn for the whole off state needs a state of its own. Two attempts held it with a latch of the turn-off pfet and a second pfet, released at each enable through the bridging capacitors (Design review, introduction). In the second attempt the dc bench, which ramps EN with the supplies, read a channel of 8.47 Ω and BOOT currents that no circuit on that rail can draw, which a latch that starts in its off state when the supplies rise together would explain. The kick has no second stable state, so it cannot start wrong. The price is the off state without VDD, in which nothing but R1 holds Pn, so that a fast rise of COM reaches the off gates (Design review, row 7.2).

The bypass capacitor is needed because BOOT rises by up to the rail within about 10 ns when a channel turns on and COM follows the output. Through the release resistor alone Q fell 2.1 V behind BOOT in that edge, the turn-off pfet fought the divider and t90 of the EN edge grew from 15.5 ns to 94.2 ns at ss, 125 °C, VC 4.5 V and a 4.5 V rail (tran bench runs on the schematic with and without the capacitor). With a release resistor of 4 MΩ the capacitor slowed Q's return to BOOT to about 0.8 µs, so that Q was still 1.34 V below BOOT at the next SEL edge at tt, 27 °C, and that channel's turn-on took 147 ns. The release resistor of 500 kΩ brings the time constant to about 0.1 µs.

Clamp follower and enable path on SKY130
----------------------------------------

The SKY130 driver limits the driver pfet's source-to-gate voltage with a follower instead of a stack of diodes across R1. A reference chain of three diode-connected nfets (W 1 µm, L 2 µm, each body on its own source in deep n-well) runs from BOOT to a node K3 and is biased by 5 MΩ of res_xhigh_po from K3 to VSS, in two segments. A follower nfet MF (W 80 µm, L 0.5 µm, body on Pn in deep n-well) has its drain on BOOT, its gate on K3 and its source on Pn. The clamp voltage BOOT less Pn is therefore three diode drops at the reference current plus the follower's gate-source voltage at the current that it carries, which is what R2 draws beyond R1's share. R1 stays across the clamp from BOOT to Pn. The statement of work's clamp count N is the number of diodes in the reference chain, and one more diode raises the clamp voltage by one drop, as before.

The follower supplies the current that the bridging capacitors across R2 draw while BOOT rises. At the tran bench's end without capacitance on COM, COM and BOOT rise by up to 4.5 V in about 2.5 ns as the incoming pair turns on, while the enable path holds the bottom of R2 at VSS. With 0.4 pF of bridging capacitance in series this is about 1 mA. A stack of four diodes of W 5 µm and L 1 µm rose from 4.25 V at 10 µA to 5.79 V at 100 µA at ss and -40 °C (ngspice operating points of the stack alone), and the vsg row read 5.94 V. The follower's gate-source voltage rises by its overdrive alone, 0.26 V from the settled state at fs, -40 °C, VC 5.5 V and a 4.5 V rail (tran bench run of the netlist of this change).

The follower's gate-to-body capacitance couples each step of Pn into K3. A capacitive divider holds K3, a capacitor CKB of 25 × 25 µm from BOOT to K3 and CKC of 30 × 30 µm from K3 to COM. In fast transients BOOT and COM move together, so both capacitors hold K3 against the follower. When BOOT rises from COM at power-up, the divider puts K3 about 0.59 VC below BOOT, and the chain and the bias then settle it within about 10 µs (10 mV from its final value at ss, -40 °C, VC 4.5 V, in a 60 µs run of the mux2 with EN low). The settled reference lies from 0.6 V below to 0.6 V above the divider's level across corners and BOOT, so an enable within the first microseconds after power-up sees a clamp voltage up to 0.6 V away from the settled one. Without the divider, with the capacitance to COM alone, the error at such an enable was 0.6 V in one direction at every corner, because the chain, which conducts in strong inversion, charges the capacitance slowly. The first EN edge therefore follows the power-up of BOOT by at least 10 µs, which the datasheet states.

The reference draws its bias from BOOT to VSS and not to COM, because a current from BOOT into COM in the off channel is counted as off current into COM by the dc bench (1.3 µA to 2.9 µA against the ioff row's 1 µA with a bias of 1.5 MΩ to COM). The bias is (BOOT less the reference voltage) over 5 MΩ, from 0.27 µA (ss, -40 °C, BOOT at VC 4.5 V) to 1.68 µA (ff, 125 °C, BOOT 10 V) for each channel, and counts in iboot in both channels. Because the bias follows BOOT, the settled clamp voltage is highest with COM at the highest rail, which the vsg row's worst case covers. The limiter's bias pfet carries (BOOT less Pn less its own gate drive) over its 5 MΩ bias resistor while its channel is on, 0.3 µA to 0.7 µA, and nothing while it is off. The gate limiter's bias pfet now takes its gate from Pn and not from the clamp tap, because K3 is biased in the off channel too, and a limiter biased from K3 would draw from BOOT into COM while its channel is off.

The enable path is two stacked nfets of W 10 µm and L 0.5 µm, both gated by EN, where the plan has a single device on SKY130. Without VDD the off channel's Pn is held at BOOT only by R1 against the leakage of the enable path. With a single enable device of W 5 µm at sf, 125 °C, VC 5.5 V, COM at 4.5 V and both outputs at 1.8 V, that leakage held Pn 0.42 V below BOOT with R1 of 1 MΩ, and 0.85 V below it with 2 MΩ, where the off channel conducted 0.18 mA to 0.33 mA. With the stacked pair Pn stays within 0.06 V of BOOT (transients of 50 µs of the mux2 at that case).

The other sizes follow from t90 at the slow hot corner. The driver pfet is 120 µm in six fingers, the headroom device 800 µm in 40 fingers, the bridging capacitors 20 × 20 µm and the pull-down 80 µm in four fingers. A wider headroom device lowers the drop that it takes while it carries the gate's charging current, and it also lowers the settled drop at the gate hold's current, 0.45 V to 0.5 V. R2 is 400 kΩ. At the first enable of a converter BOOT equals VC, so the bridges' kick alone cannot bring Pn to the clamp voltage and R2 completes it, and with 600 kΩ the t90 of a SEL edge at ss, -40 °C, VC 4.5 V and a 4.5 V rail rose to 28.0 ns. The turn-off pfet is 16 µm in two fingers and the kick device W 4 µm, L 0.5 µm. With the faster pull-down the outgoing gate reads discharged about 3 ns after the edge, and the former kick device of W 1 µm and L 1 µm moved Q only 0.95 V in that time, so the outgoing driver conducted into its pull-down and boot_charge read 134 pC at ss, 125 °C, VC 4.5 V and a 1.8 V rail.

The gate limiter's stack, shunt, blocking device and lift capacitor are 2.5 times as large as before (stack 500 µm, shunt 100 µm, blocking device 50 µm, lift 19 × 19 µm). Its plateau lies where the shunt's exponential rise meets the headroom device's diode law, and the headroom device grew eightfold, so the limiter held the gate 6.46 V above its output at fs, 125 °C and VC 5.5 V until it was scaled (limiter bench).

The standing BOOT current of one channel on, at ff, 125 °C, VC 5.5 V and a 4.5 V rail, was 31.17 µA in the dc bench. A mux4 has four references on the same BOOT, up to 6.7 µA in all. ngspice applies no temperature coefficient to the res_xhigh_po body, and the card's coefficient makes R2, the gate hold and the bias resistors about 22 % lower at 125 °C, so the silicon draws about a quarter more from BOOT there than the simulation shows (Design review, row 5.1).

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Case of the figure after
   * - vsg
     - 5.942 V
     - 4.695 V
     - fs, -40 °C, VC 5.5 V, rail 4.5 V
   * - t90
     - 30.46 ns
     - 17.74 ns
     - sf, 125 °C, VC 4.5 V, rail 1.8 V, SEL edge
   * - bbm
     - 3.182 ns
     - 2.734 ns
     - ff, -40 °C, VC 5.5 V, rail 1.8 V
   * - boot_charge
     - 53.38 pC
     - 64.50 pC
     - ff, 125 °C, VC 5.5 V, rail 4.5 V
   * - iboot
     - 31.16 µA
     - 31.17 µA
     - ff, 125 °C, VC 5.5 V, rail 4.5 V
   * - limiter_gate
     - 5.219 V
     - 5.357 V
     - fs, 125 °C, VC 5.5 V, rail 4.5 V
   * - rail_step_gate
     - 5.172 V
     - 5.257 V
     - ff, 125 °C, VC 5.5 V

The figures after are from ``signoff sim`` of each bench on the schematic of this change at every corner and combination, without mismatch samples. The tran, step and unpowered benches ran with the trapezoidal rule damped by xmu 0.45, started with uic and a first step of 1 ns, because with the gear method runs of larger drivers stopped on a time step too small within 20 ps of the start and at enable edges.

Stack bias without VDD
----------------------

The level shifter that switches the SG13G2 stack gates with the channel state settles in the off-state bias whenever VDD is absent, whatever state it held before. Its own devices stay within their limits without VDD, including any cascode whose bias would otherwise come from VDD. In the off-state bias, with VDD absent, BOOT at 6.9 V and Gn held at 1.2 V by the gate hold, no device of the pfet stack held more than 2.26 V (deck case3_stack_vdd_absent, SG13G2 mos_tt).

The on-state bias of the pfet cascode gates also stays inside the range in which the stack survives a loss of VDD. At BOOT 6.9 V the same deck puts that range between about 2.4 V and 3.6 V. At 3.6 V the bottom cascode held 3.29 V, so a bias of BOOT less 3.3 V leaves almost no margin.

The unpowered bench starts with a channel on and VDD present, lets VDD fall to 0 V in 10 ns and runs for five time constants of the gate hold (about 50 µs) with a step limit of 100 ns. Such a transient is short on SG13G2: 60 µs of a stand-in stack took 0.21 s with a step limit of 100 ns and 0.50 s with 20 ns, and both ended in the same state (decks unpowered_60us and unpowered_60us_fine_step, SG13G2 mos_tt). At -40 °C the state held at 60 µs differed from the operating point (decks unpowered_60us and unpowered_operating_point_cold, SG13G2), so the transient, not an operating point, carries the figure. The bench then finds the operating points at VDD 0 V with the level shifter started from each of its states, only to show that it settles in its off state. It prints the least soa margin over the transient. COM is held at the kit's highest rail and the off channel's output at the rail of the combination.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Combinations
   * - unpowered_soa
     - unpowered.soa_margin_v
     - at least 0 V
     - every corner, -40 and 125 °C, VC at its maximum, both ends of the rail

Pending rows until the level shifter and the bench exist::

   mux2_sg13g2:spec:unpowered_soa  the level shifter's unpowered state and its bench are not built yet
   mux2_sky130:spec:unpowered_soa  the unpowered bench is not built yet

Gate-to-drain limit
-------------------

The soa tables limit the voltage from the gate to each channel terminal, not only to the terminal that acts as source. On SG13G2 that limit is 3.3 V. The SG13G2 Process Specification (sections 2.4 and 2.5) gives 3.3 V only as the largest VGS at 27 °C and says nothing of symmetry, so applying it from the gate to the drain is the project's own extension of that figure. It is chosen because the HV devices are drawn symmetrical and either terminal can face the full gate voltage. On SKY130 the gate of an nfet may lie at most 11.0 V below either channel terminal, and the gate of a pfet at most 11.0 V above. That is the most that the documented range of VDS from 0 to 11.0 V at VGS 0 V admits (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET).

The rule matters while the inner nodes of a stack are held by their capacitance after one of its gates has been switched. In an off pfet stack from BOOT at 6.9 V to Gn at 0 V whose middle gate was switched from 3.4 V to BOOT, the middle device held 4.17 V from gate to drain 1 µs later, while the earlier rule read 3.05 V at most (deck case4_gate_switch, SG13G2 mos_tt).

The soa tests gain these cases, with a pair just inside and just past the limit for every device. Each case is run a second time with its two channel terminals named the other way round.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Channel terminals
     - Body
     - Result
   * - sg13_hv_pmos
     - 6.9 V
     - 4.6 V and 2.3 V
     - 6.9 V
     - fails, margin -1.3 V
   * - sg13_hv_pmos
     - 5.55 V
     - 4.6 V and 2.3 V
     - 6.9 V
     - passes, 3.25 V from gate to drain
   * - sg13_hv_pmos
     - 5.65 V
     - 4.6 V and 2.3 V
     - 6.9 V
     - fails, 3.35 V from gate to drain
   * - sg13_hv_nmos
     - 0 V
     - 2.3 V and 4.6 V
     - 0 V
     - fails, margin -1.3 V
   * - sg13_hv_nmos
     - 1.35 V
     - 2.3 V and 4.6 V
     - 0 V
     - passes, 3.25 V from gate to drain
   * - sg13_hv_nmos
     - 1.25 V
     - 2.3 V and 4.6 V
     - 0 V
     - fails, 3.35 V from gate to drain
   * - pfet_g5v0d10v5
     - 10.95 V
     - 0 V and 5.6 V
     - 5.6 V
     - passes, 10.95 V from gate to drain
   * - pfet_g5v0d10v5
     - 11.05 V
     - 0 V and 5.6 V
     - 5.6 V
     - fails, 11.05 V from gate to drain
   * - nfet_g5v0d10v5
     - 0 V
     - 5.0 V and 10.95 V
     - 5.0 V
     - passes, 10.95 V from gate to drain
   * - nfet_g5v0d10v5
     - 0 V
     - 5.0 V and 11.05 V
     - 5.0 V
     - fails, 11.05 V from gate to drain

The SKY130 nfet cases hold the body at the lower terminal and the pfet cases at the higher one, so that the body-to-drain limit does not decide them, and the pfet's 5.6 V source keeps its VGS inside 5.5 V in both cases. No new row is needed, because the locked soa row carries the rule once the tables change.

Off-state gate reference on SG13G2
----------------------------------

With the plan's off-state bias, the unselected channel's gate is held at VSS and its gate hold pulls Sn there too. While the selected channel carries 50 mA from COM to its output at a rail of 3.3 V, COM sits 50 mA times Ron above 3.3 V, and the COM-side device of the off channel holds that whole voltage from drain to source and from gate to drain. A stand-in read 3.49 V at tt and 27 °C and 3.60 V at ss and 125 °C against 3.3 V (decks off_channel_50ma and off_channel_50ma_slow_hot, SG13G2). The margin is negative for any nonzero Ron, so the locked soa row cannot be met with that bias.

On SG13G2 the off gate therefore follows the lower of COM and OUTn, less a margin, and not VSS, so that Sn sits near the lower terminal and each device of the off pair holds only the difference between COM and OUTn. A fixed bias cannot serve, because COM falls to 0 V in the charge phase. The gate limiter of the rail step shares the same reference. The soa tests gain the case of a rail of 3.3 V with 50 mA from COM to OUTn and the other channel off. If three recorded attempts cannot meet the soa row, it stays open with its best figure.

CI budget
---------

CI covers the four mux configurations, the two bootpad configurations and every bench within 60 minutes. The locked mux4 tables have the same rows, corners and samples as those of mux2, so every mux configuration implies the same runs.

.. list-table::
   :header-rows: 1

   * - Runs of one mux configuration
     - Count
   * - dc, 5 corners × 8 combinations, 40 mismatch samples at 2 combinations, the ron fault at 40 cases
     - 160
   * - tran, 5 corners × 8 combinations, 40 mismatch samples at 3 combinations, the vsg and t90 faults at 40 cases each
     - 240
   * - qinj, 5 corners
     - 5
   * - rail step and unpowered benches, 20 each
     - 40
   * - Total
     - 445

The budget takes the plan's SKY130 run times, 10 s for a dc or qinj run and t for a tran run, each including the 8 s model load. A mux4 run pays the same load and twice the simulation time of a mux2 run, so a mux4 dc run takes 12 s and a mux4 tran run (2t − 8) s. Each of the new benches is costed as a tran run. An SG13G2 configuration is taken at 90/130 of the SKY130 one and the work outside the mux simulations at 30 core-minutes, both as in the plan. The wall time is the core time divided by 8 cores, times 1.12 for packing, which is the plan's own ratio of 35 minutes to 250 core-minutes. The figures are arithmetic, not runs.

.. list-table::
   :header-rows: 1

   * - Case
     - Core time
     - Wall time on 8 cores
   * - mux2 only, tran 25 s (the plan)
     - 250 core-minutes
     - 35 minutes
   * - all four, tran 25 s, mux4 twice as long as mux2 in every part
     - 677 core-minutes
     - 95 minutes
   * - all four, tran 25 s
     - 586 core-minutes
     - 82 minutes
   * - all four, tran 17.2 s
     - 428 core-minutes
     - 60 minutes
   * - all four, tran 12 s
     - 322 core-minutes
     - 45 minutes
   * - all four with the new benches, tran 12 s
     - 354 core-minutes
     - 49 minutes

The extracted SKY130 tran run is therefore held to 12 s for mux2 and 16 s for mux4, each including the model load. This leaves about 4 s of simulation for a mux2 sequence of about 400 ns. On 2 cores the same runs take more than three hours, which stays on the pending list as bss:ci:two_cores.

One transient of the extracted switch pair was timed with ``make pairstep`` at commit e69c52b. A gate step from VSS to 10 V over 100 ns (1018 time points, one thread) took 16.4 s of wall time, 7.3 s of it loading the netlist and models. The pair alone thus exceeds the target of a whole mux2 run. The extraction that signoff makes by default joins every finger to a dense resistor network, and 5.4 s of the 8.8 s transient went to factoring the matrix. Merged-finger extraction, signed off through signoff's ``extracted`` setting, is therefore required before the tran bench runs on an extracted mux2. That setting accepts the project's own extracted netlist when it matches the schematic and holds at least half of Magic's capacitance. It is not built yet.

The merged netlist is written from Magic's full extraction, so that each merged device keeps the summed resistance of its fingers' wiring, because signoff checks an ``extracted`` netlist only for its match with the schematic and its capacitance. A project check compares ron, t90 and qboot_pc of the merged netlist with those of the full extraction at tt at one case, and fails on a difference above 5 %.

The budget above costs a mux4 run as twice a mux2 run and does not yet count the longer sequences that the disjoint BOOT charge windows and a mux4 select pattern need. Windows of their own lengthen the mux2 sequence to about 620 ns, and a mux4 sequence that makes each of its four channels the incoming one to about 1020 ns. Costed in proportion to sequence length and device count, CI then takes about 452 core-minutes, or 63 minutes on 8 cores (``benches/review/ci_budget_sequences.tcl``). The SG13G2 models load in about 0.2 s against 6 to 8 s for SKY130 (decks unpowered_60us, SG13G2, and mux2_sequence_run_time, SKY130), so the plan's ratio of 90/130 for an SG13G2 configuration is likely pessimistic. The tran sequences of mux2 and mux4 are therefore fixed in nanoseconds before the budget is settled, and every run is costed from a measured time, on the schematic at least.

Pending row until merged-finger extraction exists and the budget is measured::

   bss:ci:four_configurations  the budget of all four mux configurations needs an extracted mux2 tran run of 12 s; one transient of the extracted pair alone takes 16.4 s, and merged-finger extraction is not built yet

The row was later renamed bss:ci:six_configurations, when the note CI time projected all six configurations from the measured run of mux2_sky130.
