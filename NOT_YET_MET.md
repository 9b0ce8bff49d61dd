# Figures not yet met

The one list of what the project does not yet reach. CI prints it at the end of every run
(`scripts/test/summary.sh`); `scripts/test/no_skips.py` fails when a check is left out of `make test`
without a row here; `make release` refuses to tag while a row is left. A row goes when its figure is met.

| figure | now | wanted | issue |
|---|---|---|---|
| the routed block of every cell in `make test` | `make block-test` (the `block-*` checks) outside `make test`; 35 of 42 cells route (DRT-0073 on 7) | every cell placed and routed, DRC 0 and LVS match, in `make test` | 5 |
| datasheets | none | one page per cell and an index (`make datasheets`) | 7 |
