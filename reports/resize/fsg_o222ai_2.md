# fsg_o222ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 42 | 76.20 | 360.1 | 182.3 | 32.34 | 27444.5 | yes |
| 1 | 1.250 | 1.000 | 54 | 97.98 | 382.1 | 182.3 | 37.29 | 37439.8 |  |
| 2 | 0.800 | 1.000 | 34 | 61.69 | 341.3 | 182.3 | 28.27 | 21055.7 | yes |
| 3 | 1.000 | 1.250 | 42 | 76.20 | 301.4 | 145.8 | 34.24 | 22969.6 |  |
| 4 | 1.000 | 0.800 | 42 | 76.20 | 426.4 | 228.1 | 29.39 | 32497.1 |  |
| 5 | 1.250 | 1.250 | 54 | 97.98 | 319.4 | 145.8 | 39.11 | 31292.0 |  |
| 6 | 0.800 | 0.800 | 34 | 61.69 | 403.8 | 228.1 | 25.60 | 24907.9 |  |
| 7 | 1.562 | 1.000 | 67 | 121.56 | 408.8 | 182.3 | 43.15 | 49689.7 |  |
| 8 | 0.640 | 1.000 | 30 | 54.43 | 382.8 | 221.7 | 24.81 | 20838.4 |  |
| 9 | 1.000 | 1.562 | 47 | 85.28 | 311.0 | 141.8 | 38.45 | 26521.5 |  |
| 10 | 1.000 | 0.640 | 42 | 76.20 | 509.8 | 285.0 | 27.11 | 38852.0 |  |
| 11 | 0.800 | 1.250 | 35 | 63.50 | 342.0 | 177.4 | 30.27 | 21719.1 |  |
| 12 | 0.640 | 0.800 | 30 | 54.43 | 387.2 | 228.1 | 22.36 | 21077.5 |  |
| 13 | 0.512 | 1.000 | 30 | 54.43 | 459.6 | 276.2 | 22.98 | 25016.7 |  |
| 14 | 0.800 | 1.562 | 47 | 85.28 | 358.4 | 177.4 | 35.22 | 30562.0 |  |
| 15 | 0.800 | 0.640 | 34 | 61.69 | 483.6 | 285.0 | 23.50 | 29832.5 |  |

Choice: N factor 0.800, P factor 1.000.
