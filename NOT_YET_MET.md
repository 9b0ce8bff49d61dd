# Figures not yet met

The one list of what the project does not yet reach. CI prints it at the end of every run
(`scripts/test/summary.sh`); `scripts/test/no_skips.py` fails when a check is left out of `make test`
without a row here; `make release` refuses to tag while a row is left. A row goes when its figure is met.

| figure | now | wanted | issue |
|---|---|---|---|
| datasheets | none | one page per cell and an index (`make datasheets`) | 7 |
| characterization accuracy, VACASK against the fine reference (`make char-bench`) | 1 of 12,348 delays past 1 %: fsg_nor3_4's arc A 000 at tt, point 6_0 (slowest input, least load), cell_rise, reference -0.44 ps, VACASK -1.03 ps, ngspice's edge mode -0.65 ps (1 % of it is 0.004 ps): the output crosses its middle before the slow input does. Every transition within 0.79 %, every energy within 0.84 % of the point's larger energy (at 443abdd and at a74ab5e, 8 cores) | delays and transitions within 1 %, energies within 3 % | 23 |
| the three Liberty files regenerated in full by `make test` and equal to the committed ones | every arc of every cell measured again at each corner at two points of its table (the fastest slew with the least load, the slowest with the largest), with the cells' pin capacitances and leakage, each value equal to the committed one in every printed digit (126 checks); `make liberty` on VACASK took 10,795 CPU s at 60ef2da (8 jobs on 8 cores, 24 min 40 s), about 90 min on 2 cores (`reports/characterization-time.md`; 12,422 at 28fe25e, before each cell's network was one compiled module and the VACASK mode had its own plan), on top of the rest of `make test` | regenerated and compared by every `make test`, CI within 60 min on 2 cores | 23 |
| drive-2 and drive-4 widths over the family's drive 1 (`reports/area.md`, drive limits) | 20 of 29 over: drive 2 at 1.83 to 2.50 (fsg_nand4_2 15 / 6 sites, fsg_a222oi_2 21 / 9, fsg_o33ai_2 21 / 9), drive 4 at 3.33 to 4.20 (fsg_nor3_4 21 / 5); the resize loop's least delay x area is the wider candidate (fsg_nand4_2: 15 sites and 472 ps against 11 sites and 664 ps at two fingers a device, where its 8 columns alone would take 10 sites) | at most 1.7 and 3.2 times | 15 |
| width of the re-made inv_1 (`reports/kit-comparison.md`) | 4 sites against the kit's 3: the kit's devices (0.74 / 1.12 um, 3 sites) cost 2.07 fJ of internal energy against the switch model's folded 0.63 / 1.22 um at 1.98 fJ, and the resize loop keeps energy no worse than the start's | no wider than the kit's | 15 |
| largest input capacitance of the re-made drive-1 functions against the kit cell's, same benches (`reports/kit-comparison.md`) | 6 of 11 within: fsg_nand4_1 3.16 fF against 3.15 and fsg_nand3_1 3.16 against 3.15 (a pin above the kit's), fsg_inv_1 3.30 against 3.16, fsg_a22oi_1 3.21 against 3.62 (11 % under) and fsg_o21ai_1 3.07 against 3.55 (13.5 % under: the kit's o21ai_1 has 0.15 um gates, ours the kit's minimum) | within 10 % under the kit's largest, no pin above it | 15 |
| synthesized area with our cells against the kit's alone (`make compare`, Yosys before the flow) | +1.5 % (9,216.3 against 9,079.7 um2); after the flow -0.6 % and worst slack +93 ps, both met (`make compare` at 0e568c6) | no larger | 15 |
| total power of `make compare`'s design with our cells against the kit's alone (`reports/compare.md`) | +0.4 % (2.699 against 2.689 mW, `make compare` at 0e568c6; +0.2 % with the Liberty files before) | no higher | 15 |
| Magic against klayout-pex per cell (`reports/extraction.md`, `make extraction-report`) | worst 21.7 % (fsg_o311ai_1), 34 of 54 cells beyond 5 %; `make test` holds it to no bound | a bound in `make test` that every cell keeps | 17 |
| calibration per cell and entry type (`reports/calibration.md`): only the median over all five cells is bounded | single values up to +232.3 % (sg13g2_nor4_1 A fall_power), +62.2 % (sg13g2_o21ai_1 B1 cell_fall); per-cell medians of internal power 44.3 % (nand2_1 rise) and 85.8 % (nor4_1 fall) against a 22 % bound on the median (`make calibrate` at 60ef2da) | every cell's and every value's difference bounded | 26 |
