# fsg_o311ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 19 | 34.47 | 344.6 | 182.3 | 16.62 | 11880.6 | yes |
| 1 | 1.250 | 1.000 | 25 | 45.36 | 363.0 | 182.3 | 18.95 | 16464.1 |  |
| 2 | 0.800 | 1.000 | 18 | 32.66 | 328.2 | 182.3 | 13.86 | 10719.5 | yes |
| 3 | 1.000 | 1.250 | 23 | 41.73 | 295.1 | 145.8 | 18.26 | 12313.9 |  |
| 4 | 1.000 | 0.800 | 19 | 34.47 | 407.5 | 228.1 | 15.54 | 14047.1 |  |
| 5 | 1.250 | 1.250 | 25 | 45.36 | 310.1 | 145.8 | 20.75 | 14068.0 |  |
| 6 | 0.800 | 0.800 | 18 | 32.66 | 387.3 | 228.1 | 12.86 | 12648.9 |  |
| 7 | 1.562 | 1.000 | 29 | 52.62 | 387.3 | 182.3 | 22.85 | 20378.5 |  |
| 8 | 0.640 | 1.000 | 16 | 29.03 | 367.8 | 221.7 | 12.95 | 10677.1 |  |
| 9 | 1.000 | 1.562 | 25 | 45.36 | 289.7 | 141.8 | 20.00 | 13140.2 |  |
| 10 | 1.000 | 0.640 | 18 | 32.66 | 487.0 | 285.5 | 14.65 | 15904.8 |  |
| 11 | 0.800 | 1.250 | 23 | 41.73 | 331.7 | 177.9 | 16.52 | 13844.0 |  |
| 12 | 0.640 | 0.800 | 16 | 29.03 | 377.2 | 228.1 | 11.96 | 10950.9 |  |
| 13 | 0.512 | 1.000 | 16 | 29.03 | 443.2 | 276.2 | 11.74 | 12866.8 |  |
| 14 | 0.800 | 1.562 | 25 | 45.36 | 347.7 | 177.9 | 17.96 | 15769.6 |  |
| 15 | 0.800 | 0.640 | 18 | 32.66 | 465.5 | 285.5 | 12.72 | 15201.3 |  |

Choice: N factor 0.800, P factor 1.000.
