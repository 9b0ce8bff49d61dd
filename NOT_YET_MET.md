# Figures not yet met

The one list of what the project does not yet reach. CI prints it at the end of every run
(`scripts/test/summary.sh`); `scripts/test/no_skips.py` fails when a check is left out of `make test`
without a row here; `make release` refuses to tag while a row is left. A row goes when its figure is met.

| figure | now | wanted | issue |
|---|---|---|---|
| datasheets | none | one page per cell and an index (`make datasheets`) | 7 |
| characterization accuracy, VACASK against the fine reference (`make char-bench`) | 2 of 12,348 delays past 1 % (`make char-bench` at 9424f76, 6 jobs on 6 of 8 cores), both at ff, point 6_0 (slowest input, least load), cell_rise, where the output crosses its middle within 2 ps of the slow input (1 % of it is 0.02 ps): fsg_nand4_4's arc A 0111, reference -1.698 ps, VACASK -1.756 ps (+3.4 %), ngspice's edge mode -1.720 ps; fsg_nand3_4's, reference 1.713 ps, VACASK 1.673 ps (-2.4 %). Every transition within 0.72 %, every energy within 0.83 % of the point's larger energy (at 443abdd, with the cells before, one delay of this kind past 1 %, fsg_nor3_4's) | delays and transitions within 1 %, energies within 3 % | 23 |
| the three Liberty files regenerated in full by `make test` and equal to the committed ones | every arc of every cell measured again at each corner at two points of its table (the fastest slew with the least load, the slowest with the largest), with the cells' pin capacitances and leakage, each value equal to the committed one in every printed digit (126 checks); `make liberty` on VACASK took 6,543 CPU s from ea8d7de's sources (6 jobs beside three one-thread flows on 8 cores, 20 min 7 s), about 55 min on 2 cores (`reports/characterization-time.md`; 10,795 at 60ef2da before drive X was drive 1's devices times X), on top of the rest of `make test` (44 min 36 s on 2 cores at fcdb078) | regenerated and compared by every `make test`, CI within 60 min on 2 cores | 23 |
| drive-2 and drive-4 widths over the family's drive 1 (`reports/area.md`, drive limits) | 12 of 28 over (`make area-report` at ea8d7de): at the contacted pitch (0.51 um a column and 0.62 um for both edges) a row of 10 fingers takes 12 sites and one of 12 takes 15, so a311oi_2, a32oi_2 and o311ai_2 (13, 15 and 13 sites against 7; 11.9 allowed) and a33oi_2 (17 against 8; 13.6 allowed) cannot be within 1.7 times at that pitch; a211oi_2, nand4_2, o211ai_2 and o22ai_2 (11 against 6, where 8 columns take 10 sites), a222oi_2, o222ai_2 and o33ai_2 (17 against 9, where 12 columns take 15) and nand4_4 (20 against 6, where 16 columns take 19) for want of a placement of that width that routes within the layout stage's tries (on a copy, a211oi_2 routed at 10 with 160 pin-slot combinations a placement instead of 96, o22ai_2 at 10 with the best 16 placements of each placer instead of 8, nand4_4 at 19 with 1,000 combinations; all three raised took the library's layout from 210 to 738 CPU s) | at most 1.7 and 3.2 times | 35 |
| width of the re-made inv_1 (`reports/kit-comparison.md`) | 4 sites against the kit's 3: the kit's devices (0.74 / 1.12 um, 3 sites) cost 2.07 fJ of internal energy against the switch model's folded 0.63 / 1.22 um at 1.98 fJ, and the resize loop keeps energy no worse than the start's | no wider than the kit's | 35 |
| largest input capacitance of the re-made kit functions against the kit cell's, same benches (`reports/kit-comparison.md`, `make kit-compare` at 14bc1a0) | 7 of 16 within: at drive 1 fsg_nand4_1 3.16 fF against 3.15 and fsg_nand3_1 3.16 against 3.15 (a pin above the kit's), fsg_inv_1 3.30 against 3.15, fsg_a22oi_1 3.21 against 3.62 (11 % under) and fsg_o21ai_1 3.07 against 3.55 (13.5 % under: the kit's o21ai_1 has 0.15 um gates, ours the kit's minimum); at drive 2, with the kit cell's own device sizes, fsg_nand2_2 6.13 against 6.02, fsg_nor2_2 6.11 against 6.04, fsg_nor3_2 6.49 against 6.04 and fsg_nor4_2 6.09 against 6.04 (a pin above the kit's: the difference is our wiring's) | within 10 % under the kit's largest, no pin above it | 35 |
| standard-cell area after the flow with our cells against the kit's alone (`make compare`: cmp_alu and mul16, each with the flow's speed and area scripts) | 2 of 4 larger (`make compare COMPARE_JOBS=4`, report at 61cc29e): cmp_alu with the area script +4.9 % (8,282.7 against 7,896.3 um2; ABC's area script ends in `upsize -c`, which took our nand2_4 18 times), mul16 with the speed script +5.0 % (25,759.0 against 24,530.7 um2); cmp_alu's speed build -0.6 % and mul16's area build -2.3 % met; the worst setup slack no worse in all four (+123 to +314 ps) | no larger on both designs with both scripts | 35 |
| synthesized area with our cells against the kit's alone (`make compare`, Yosys before the flow) | 3 of 4 larger (the same run): cmp_alu +1.5 % with the speed script and +6.3 % with the area script, mul16 +6.1 % with the speed script; mul16 with the area script -3.2 % | no larger | 35 |
| total power of `make compare`'s designs with our cells against the kit's alone (`reports/compare.md`) | higher in all 4 builds (the same run): cmp_alu +0.1 % and +2.8 % with the speed and area scripts, mul16 +0.7 % and +11.1 % | no higher | 35 |
| Magic against klayout-pex per cell (`reports/extraction.md`, `make extraction-report`) | worst 21.7 % (fsg_o311ai_1), 37 of 59 cells beyond 5 % (`make extraction-report` at 4425b0f); `make test` holds it to no bound | a bound in `make test` that every cell keeps | 17 |
| calibration per cell and entry type (`reports/calibration.md`): only the median over all five cells is bounded | single values up to +232.3 % (sg13g2_nor4_1 A fall_power), +62.2 % (sg13g2_o21ai_1 B1 cell_fall); per-cell medians of internal power 44.3 % (nand2_1 rise) and 85.8 % (nor4_1 fall) against a 22 % bound on the median (`make calibrate` at 60ef2da) | every cell's and every value's difference bounded | 26 |
