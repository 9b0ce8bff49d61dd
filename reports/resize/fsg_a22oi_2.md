# fsg_a22oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 20 | 36.29 | 312.1 | 182.3 | 18.32 | 11325.6 | yes |
| 1 | 1.250 | 1.000 | 24 | 43.55 | 320.6 | 182.3 | 20.50 | 13959.9 |  |
| 2 | 0.800 | 1.000 | 20 | 36.29 | 306.0 | 182.3 | 16.92 | 11103.6 | yes |
| 3 | 1.000 | 1.250 | 24 | 43.55 | 267.2 | 145.8 | 20.87 | 11635.0 |  |
| 4 | 1.000 | 0.800 | 20 | 36.29 | 370.0 | 228.1 | 16.41 | 13425.7 |  |
| 5 | 1.250 | 1.250 | 24 | 43.55 | 272.2 | 145.8 | 22.07 | 11854.0 |  |
| 6 | 0.800 | 0.800 | 20 | 36.29 | 362.3 | 228.1 | 15.00 | 13146.5 |  |
| 7 | 1.562 | 1.000 | 32 | 58.06 | 334.3 | 182.3 | 24.03 | 19407.8 |  |
| 8 | 0.640 | 1.000 | 19 | 34.47 | 345.6 | 222.1 | 15.44 | 11914.4 |  |
| 9 | 1.000 | 1.562 | 32 | 58.06 | 265.0 | 141.8 | 24.10 | 15385.6 |  |
| 10 | 1.000 | 0.640 | 20 | 36.29 | 440.8 | 285.0 | 15.01 | 15995.2 |  |
| 11 | 0.800 | 1.250 | 24 | 43.55 | 305.2 | 177.9 | 19.21 | 13291.5 |  |
| 12 | 0.640 | 0.800 | 19 | 34.47 | 351.4 | 228.1 | 13.60 | 12115.2 |  |
| 13 | 0.512 | 1.000 | 19 | 34.47 | 416.3 | 277.1 | 14.53 | 14352.0 |  |
| 14 | 0.800 | 1.562 | 32 | 58.06 | 316.8 | 177.9 | 22.40 | 18391.5 |  |
| 15 | 0.800 | 0.640 | 20 | 36.29 | 431.2 | 285.0 | 13.61 | 15646.9 |  |

Choice: N factor 0.800, P factor 1.000.
