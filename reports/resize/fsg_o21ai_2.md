# fsg_o21ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 297.4 | 182.3 | 14.67 | 8093.6 | yes |
| 1 | 1.250 | 1.000 | 18 | 32.66 | 305.0 | 182.3 | 16.80 | 9959.5 |  |
| 2 | 0.800 | 1.000 | 15 | 27.22 | 293.4 | 182.3 | 13.25 | 7984.1 | yes |
| 3 | 1.000 | 1.250 | 17 | 30.84 | 253.6 | 145.8 | 16.12 | 7823.8 |  |
| 4 | 1.000 | 0.800 | 15 | 27.22 | 349.0 | 228.1 | 13.51 | 9498.1 |  |
| 5 | 1.250 | 1.250 | 18 | 32.66 | 259.0 | 145.8 | 17.90 | 8459.6 |  |
| 6 | 0.800 | 0.800 | 15 | 27.22 | 343.8 | 228.1 | 12.13 | 9356.1 |  |
| 7 | 1.562 | 1.000 | 25 | 45.36 | 314.7 | 182.3 | 19.85 | 14275.2 |  |
| 8 | 0.640 | 1.000 | 14 | 25.40 | 328.2 | 222.1 | 12.13 | 8337.9 |  |
| 9 | 1.000 | 1.562 | 21 | 38.10 | 247.4 | 141.8 | 17.92 | 9428.2 |  |
| 10 | 1.000 | 0.640 | 15 | 27.22 | 415.5 | 285.5 | 13.10 | 11307.9 |  |
| 11 | 0.800 | 1.250 | 17 | 30.84 | 286.6 | 177.9 | 14.65 | 8840.8 |  |
| 12 | 0.640 | 0.800 | 14 | 25.40 | 337.1 | 228.1 | 10.96 | 8562.7 |  |
| 13 | 0.512 | 1.000 | 14 | 25.40 | 393.8 | 277.1 | 11.19 | 10002.5 |  |
| 14 | 0.800 | 1.562 | 21 | 38.10 | 293.5 | 177.9 | 16.56 | 11184.2 |  |
| 15 | 0.800 | 0.640 | 15 | 27.22 | 406.6 | 285.5 | 11.38 | 11065.8 |  |

Choice: N factor 0.800, P factor 1.000.
