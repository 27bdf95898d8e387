# Fault patches

Each fault is a patch here, applied by signoff to a copy of the project through a `[[fault]]` entry of `signoff/mux2_sky130.toml`. Its first lines say that it is a deliberate test bug. A patch is written against the committed files and must pass `git apply --check` in the project, so a change to a file that a patch edits needs the patch written again.

| Patch | Change | Must fail |
|---|---|---|
| no_turnoff_device.patch | the gate of the turn-off pfet MT tied to BOOT | boot_charge on the mux2 schematic |
| no_gate_limiter.patch | the drain of the limiter's shunt MS moved to a net of its own | rail_step_gate on the mux2 schematic |
| short_limiter_burst.patch | the limiter's lift capacitor CL, which stands in for the burst, cut to a tenth of its area, from 22.5 µm square to 7.115 µm square | rail_step_gate on the mux2 schematic |
| halve_switch_width.patch | the switch width and its fingers halved in the size file, from 2200 µm in 22 fingers to 1100 µm in 11 | ron on the mux2 schematic |

halve_switch_width is the first of the statement of work's faults. Its build remakes the netlists only, because the pair's layout generator finds no whole number of strips for 11 fingers. The other faults of the statement of work are not written yet.

short_limiter_burst has not been caught since the limiter's keeper was widened to W 100 µm, because the keeper then holds REF close enough to COM that a tenth of the lift keeps the incoming gate within 13 mV of the clean figure, 5.245 V against 5.232 V at sf, 125 °C and VC 5.5 V in the signoff run on commit c8a9533. It stays an entry and stands in the pending list.
