# fsg_a311oi_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 18 | 32.66 | 331.9 | 182.3 | 10.53 | 10841.1 | yes |
| 1 | 1.250 | 1.000 | 23 | 41.73 | 348.5 | 182.3 | 12.43 | 14542.3 |  |
| 2 | 0.800 | 1.000 | 18 | 32.66 | 323.2 | 182.3 | 9.89 | 10556.6 | yes |
| 3 | 1.000 | 1.250 | 25 | 45.36 | 286.7 | 145.8 | 12.25 | 13006.2 |  |
| 4 | 1.000 | 0.800 | 18 | 32.66 | 391.0 | 228.1 | 9.47 | 12768.9 |  |
| 5 | 1.250 | 1.250 | 25 | 45.36 | 298.1 | 145.8 | 14.03 | 13521.7 |  |
| 6 | 0.800 | 0.800 | 18 | 32.66 | 380.2 | 228.1 | 8.83 | 12415.7 |  |
| 7 | 1.562 | 1.000 | 25 | 45.36 | 360.3 | 182.3 | 13.63 | 16344.7 |  |
| 8 | 0.640 | 1.000 | 18 | 32.66 | 370.3 | 221.7 | 9.62 | 12092.3 |  |
| 9 | 1.000 | 1.562 | 29 | 52.62 | 285.9 | 141.8 | 14.07 | 15040.9 |  |
| 10 | 1.000 | 0.640 | 16 | 29.03 | 470.9 | 284.9 | 8.68 | 13671.7 |  |
| 11 | 0.800 | 1.250 | 25 | 45.36 | 326.6 | 177.9 | 11.42 | 14815.4 |  |
| 12 | 0.640 | 0.800 | 18 | 32.66 | 375.1 | 228.1 | 8.54 | 12250.2 |  |
| 13 | 0.512 | 1.000 | 18 | 32.66 | 443.3 | 276.2 | 9.12 | 14479.1 |  |
| 14 | 0.800 | 1.562 | 29 | 52.62 | 345.5 | 177.9 | 13.36 | 18177.4 |  |
| 15 | 0.800 | 0.640 | 16 | 29.03 | 457.3 | 284.9 | 7.94 | 13275.1 |  |

Choice: N factor 0.800, P factor 1.000.
