# Run records

The files here are appended by the Makefile and committed with it.

| File | Written by | Columns |
|---|---|---|
| ci-times.csv | `make check`, once per stage | time, commit, cores, stage, seconds, exit status |
| pairstep-times.csv | `make pairstep` | time, commit, wall seconds of one extracted pair transient |
