Changes to the plan
===================

The second review of the plan added the rules below to the plan (bieswitchsizer architecture). Each section describes the part that carries a rule and lists the rows that measure it. These rows are the project's own, and they stand on the pending list until their benches exist. Figures name the stand-in deck that printed them. The decks are kept in ``benches/review``, named by the case and the kit, and ``make review`` runs them again. Every stand-in ran in ngspice 45 at 27 °C, on SKY130 at the tt corner and on SG13G2 at mos_tt. The failing cases themselves are listed in Design review, rows 2.1 to 2.5.

Gate limit during a rail step
-----------------------------

The driver keeps Gn at most the switch gate limit less the headroom margin above the lower of COM and OUTn, at every instant. This includes a select change while a capacitor holds COM at a higher rail than the incoming output. BOOT then still sits VC above the old rail, so a gate that is referred to BOOT alone stands far above the new output. On SKY130 a step from 4.5 V to 1.8 V with 1 µF on COM put 7.31 V from gate to lower terminal on the incoming switch for 2.56 µs (deck case1_select_step, SKY130 tt).

The headroom device between BOOT and the driver pfet's source stays, and an active gate limiter is added beside it. The limiter compares Gn with the lower of COM and OUTn at a current of a few microamperes and throttles the driver through its turn-off device as Gn approaches the limit. An ideal limiter set to 5.0 V held the gate at 4.97 V above OUT1 while COM still discharged through the pair (deck case1_select_step_limit, SKY130 tt).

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

The step also drove 1.22 A through the pair (deck case1_select_step, SKY130 tt), whose wiring is sized for 50 mA. That current is not yet bounded by any row.

Pending rows until the bench and the limiter exist::

   mux2_sky130:spec:rail_step_soa  the rail step bench and the gate limiter are not built yet
   mux2_sg13g2:spec:rail_step_soa  the rail step bench and the gate limiter are not built yet

Driver turn-off
---------------

A turn-off pfet connects BOOT to Pn. A level shifter referred to BOOT drives its gate, so that it conducts from the moment the channel is disabled and holds Pn at BOOT for as long as the channel stays off. The gate pull-down starts to conduct only after the turn-off device, so the driver is already off when Gn begins to fall. The device never holds more than the clamp voltage, so it is a single device on both kits. Its size and the delay of the pull-down are chosen in sizing step 5, and the current of its level shifter counts in iboot.

Without the turn-off device, only R1 raises Pn, and the BOOT current row and the VSG needed at the lowest BOOT make R1 at least 143 kΩ. With 0.3 pF at Pn and BOOT at 10 V, the driver stayed on for 46 ns against the pull-down, pushed up to 7.6 mA into it, and took 183 pC from BOOT per turn-off (deck case2_driver_turnoff, SKY130 tt). With a 4/0.5 µm turn-off device that conducts 2 ns ahead of the pull-down, the driver was off within 1.1 ns and the turn-off took 1.9 pC (deck case2_driver_turnoff_active, SKY130 tt).

The tran bench integrates the current of its BOOT source from each SEL edge to 200 ns after it and prints the result as qboot_pc. The incoming gate alone takes about 45 pC (deck case2_driver_turnoff, SKY130 tt). The proposed limit of 100 pC passes that charge with room for corner spread and fails a driver that conducts into its pull-down.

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

Stack bias without VDD
----------------------

The level shifter that switches the SG13G2 stack gates with the channel state settles in the off-state bias whenever VDD is absent, whatever state it held before. Its own devices stay within their limits without VDD, including any cascode whose bias would otherwise come from VDD. In the off-state bias, with VDD absent, BOOT at 6.9 V and Gn held at 1.2 V by the gate hold, no device of the pfet stack held more than 2.26 V (deck case3_stack_vdd_absent, SG13G2 mos_tt).

The on-state bias of the pfet cascode gates also stays inside the range in which the stack survives a loss of VDD. At BOOT 6.9 V the same deck puts that range between about 2.4 V and 3.6 V. At 3.6 V the bottom cascode held 3.29 V, so a bias of BOOT less 3.3 V leaves almost no margin.

The unpowered bench starts with a channel on and VDD present, lets VDD fall to 0 V in 10 ns and runs for 1 µs. It then finds the operating points at VDD 0 V with the level shifter started from each of its states and Gn settled on the gate hold, because the gate hold's time constant of about 10 µs is too long for a transient. It prints the least soa margin over the transient and the operating points. COM is held at the kit's highest rail and the off channel's output at the rail of the combination.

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

The soa tables limit the voltage from the gate to each channel terminal, not only to the terminal that acts as source. On SG13G2 that limit is the documented gate limit of 3.3 V (SG13G2 Process Specification, sections 2.4 and 2.5), because the HV devices are symmetrical and either terminal can face the full gate voltage. On SKY130 the gate of an nfet may lie at most 11.0 V below either channel terminal, and the gate of a pfet at most 11.0 V above. That is the most that the documented range of VDS from 0 to 11.0 V at VGS 0 V admits (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET).

The rule matters while the inner nodes of a stack are held by their capacitance after one of its gates has been switched. In an off pfet stack from BOOT at 6.9 V to Gn at 0 V whose middle gate was switched from 3.4 V to BOOT, the middle device held 4.17 V from gate to drain 1 µs later, while the earlier rule read 3.05 V at most (deck case4_gate_switch, SG13G2 mos_tt).

The soa tests gain these cases. Each pfet and nfet case is run a second time with its two channel terminals named the other way round.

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

The SKY130 cases hold the body at the lower terminal, so that the body-to-drain limit does not decide them. No new row is needed, because the locked soa row carries the rule once the tables change.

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

Pending row until merged-finger extraction exists and the budget is measured::

   bss:ci:four_configurations  the budget of all four mux configurations needs an extracted mux2 tran run of 12 s; one transient of the extracted pair alone takes 16.4 s, and merged-finger extraction is not built yet
