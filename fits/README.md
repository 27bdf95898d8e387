# Device fits

Each kit has a file `KIT.tcl` here, written by `bieswitchsizer fit --kit KIT` and committed, with a first comment line that names the command. The fit command is not built yet, so the folder is empty.
