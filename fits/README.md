# Device fits

Each kit has a file `KIT.tcl` here, written by `bieswitchsizer fit --kit KIT` and committed. Its first comment line names the command. `make fits` writes fresh fits to `build/KIT/fits.tcl` and fails when they differ from the committed ones. After a deliberate change to the sweeps or the models, copy the fresh file here and commit it with the change.

The tables and their units are described in the note Device fits, section Sweeps.
