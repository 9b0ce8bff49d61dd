# Figures not yet met

The one list of what the project does not yet reach. CI prints it at the end of every run
(`scripts/test/summary.sh`); `scripts/test/no_skips.py` fails when a check is left out of `make test`
without a row here; `make release` refuses to tag while a row is left. A row goes when its figure is met.

| figure | now | wanted | issue |
|---|---|---|---|
| datasheets | none | one page per cell and an index (`make datasheets`) | 7 |
| characterization CPU, the method before over the new (`make char-bench`: one arc per cell at each corner, side by side) | 1.19 (1527 / 1285 CPU s) | at least 6, delays and transitions within 1 % and energies within 3 % of a fine reference | 23 |
| the three Liberty files regenerated in full by `make test` and equal to the committed ones | one arc a cell re-simulated at each corner (126 checks); `make liberty` takes 31,356 CPU s, about 261 min on 2 cores (measured as the kit measures, issue 14; regenerated for issue 5) | regenerated and compared by every `make test`, CI within 60 min on 2 cores | 23 |
