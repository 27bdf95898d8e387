# Fault patches

Each fault is a patch here, applied by signoff to a copy of the project through a `[[fault]]` entry of `signoff/mux2_sky130.toml`. Its first lines say that it is a deliberate test bug.

| Patch | Change | Must fail |
|---|---|---|
| no_turnoff_device.patch | the gate of the turn-off pfet MT tied to BOOT | boot_charge on the mux2 schematic |

None of the faults of the statement of work is written yet, nor are the project's faults of the gate limiter, which is not built.
