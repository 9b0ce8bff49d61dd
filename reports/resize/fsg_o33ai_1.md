# fsg_o33ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 338.7 | 182.3 | 16.46 | 12904.0 | yes |
| 1 | 1.250 | 1.000 | 21 | 38.10 | 344.2 | 182.3 | 16.84 | 13113.6 |  |
| 2 | 0.800 | 1.000 | 21 | 38.10 | 361.7 | 182.3 | 15.24 | 13780.2 |  |
| 3 | 1.000 | 1.250 | 30 | 54.43 | 325.3 | 145.8 | 20.46 | 17705.1 |  |
| 4 | 1.000 | 0.800 | 21 | 38.10 | 399.5 | 228.1 | 14.72 | 15221.5 |  |
| 5 | 1.250 | 1.250 | 30 | 54.43 | 297.6 | 145.8 | 20.05 | 16199.0 |  |
| 6 | 0.800 | 0.800 | 21 | 38.10 | 386.2 | 228.1 | 13.48 | 14715.5 |  |
| 7 | 1.562 | 1.000 | 28 | 50.80 | 364.1 | 182.3 | 19.44 | 18497.5 |  |
| 8 | 0.640 | 1.000 | 21 | 38.10 | 431.5 | 220.9 | 14.34 | 16441.8 |  |
| 9 | 1.000 | 1.562 | 34 | 61.69 | 351.6 | 141.8 | 22.91 | 21690.8 |  |
| 10 | 1.000 | 0.640 | 17 | 30.84 | 474.9 | 284.9 | 12.80 | 14647.6 |  |

Choice: N factor 1.000, P factor 1.000.
