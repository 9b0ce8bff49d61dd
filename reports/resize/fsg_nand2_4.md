# fsg_nand2_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 19 | 34.47 | 286.1 | 182.3 | 17.33 | 9864.2 | yes |
| 1 | 1.250 | 1.000 | 24 | 43.55 | 291.7 | 182.3 | 20.26 | 12700.9 |  |
| 2 | 0.800 | 1.000 | 17 | 30.84 | 281.9 | 182.3 | 15.04 | 8696.1 | yes |
| 3 | 1.000 | 1.250 | 19 | 34.47 | 245.0 | 145.8 | 18.02 | 8447.2 |  |
| 4 | 1.000 | 0.800 | 19 | 34.47 | 335.0 | 228.1 | 16.03 | 11549.2 |  |
| 5 | 1.250 | 1.250 | 24 | 43.55 | 248.6 | 145.8 | 19.67 | 10824.8 |  |
| 6 | 0.800 | 0.800 | 17 | 30.84 | 329.8 | 228.1 | 13.81 | 10173.1 |  |
| 7 | 1.562 | 1.000 | 30 | 54.43 | 297.2 | 182.3 | 24.11 | 16176.3 |  |
| 8 | 0.640 | 1.000 | 15 | 27.22 | 309.2 | 222.1 | 13.31 | 8414.4 |  |
| 9 | 1.000 | 1.562 | 19 | 34.47 | 224.8 | 141.8 | 18.92 | 7750.9 |  |
| 10 | 1.000 | 0.640 | 19 | 34.47 | 397.4 | 285.0 | 15.23 | 13699.0 |  |
| 11 | 0.800 | 1.250 | 17 | 30.84 | 260.8 | 177.7 | 15.78 | 8045.7 |  |
| 12 | 0.640 | 0.800 | 15 | 27.22 | 325.8 | 228.1 | 12.10 | 8866.6 |  |
| 13 | 0.512 | 1.000 | 13 | 23.59 | 361.5 | 277.5 | 11.71 | 8525.8 |  |
| 14 | 0.800 | 1.562 | 17 | 30.84 | 262.2 | 177.7 | 16.91 | 8089.0 |  |
| 15 | 0.800 | 0.640 | 17 | 30.84 | 391.1 | 285.0 | 13.13 | 12061.9 |  |

Choice: N factor 0.800, P factor 1.000.
