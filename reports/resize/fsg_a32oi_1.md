# fsg_a32oi_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 340.6 | 182.3 | 11.74 | 9889.2 | yes |
| 1 | 1.250 | 1.000 | 23 | 41.73 | 359.2 | 182.3 | 13.51 | 14988.6 |  |
| 2 | 0.800 | 1.000 | 16 | 29.03 | 328.9 | 182.3 | 10.84 | 9548.3 | yes |
| 3 | 1.000 | 1.250 | 18 | 32.66 | 285.4 | 145.6 | 12.04 | 9320.6 |  |
| 4 | 1.000 | 0.800 | 16 | 29.03 | 402.2 | 228.1 | 10.79 | 11675.0 |  |
| 5 | 1.250 | 1.250 | 23 | 41.73 | 298.0 | 145.6 | 13.60 | 12437.1 |  |
| 6 | 0.800 | 0.800 | 16 | 29.03 | 388.2 | 228.1 | 9.77 | 11268.7 |  |
| 7 | 1.562 | 1.000 | 27 | 48.99 | 379.5 | 182.3 | 16.14 | 18590.6 |  |
| 8 | 0.640 | 1.000 | 15 | 27.22 | 347.9 | 221.7 | 9.55 | 9469.6 |  |
| 9 | 1.000 | 1.562 | 24 | 43.55 | 269.3 | 141.8 | 14.10 | 11728.6 |  |
| 10 | 1.000 | 0.640 | 17 | 30.84 | 478.6 | 285.5 | 9.78 | 14760.9 |  |
| 11 | 0.800 | 1.250 | 18 | 32.66 | 307.6 | 177.9 | 11.00 | 10044.8 |  |
| 12 | 0.640 | 0.800 | 15 | 27.22 | 379.9 | 228.1 | 8.54 | 10339.0 |  |
| 13 | 0.512 | 1.000 | 15 | 27.22 | 421.8 | 276.2 | 8.81 | 11480.0 |  |
| 14 | 0.800 | 1.562 | 24 | 43.55 | 322.8 | 177.9 | 13.02 | 14054.6 |  |
| 15 | 0.800 | 0.640 | 17 | 30.84 | 462.4 | 285.5 | 8.77 | 14263.5 |  |

Choice: N factor 0.800, P factor 1.000.
