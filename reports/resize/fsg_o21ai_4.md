# fsg_o21ai_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 29 | 52.62 | 298.8 | 182.3 | 29.02 | 15721.6 | yes |
| 1 | 1.250 | 1.000 | 34 | 61.69 | 305.8 | 182.3 | 32.90 | 18863.8 |  |
| 2 | 0.800 | 1.000 | 27 | 48.99 | 292.2 | 182.3 | 25.61 | 14316.9 | yes |
| 3 | 1.000 | 1.250 | 33 | 59.88 | 256.5 | 145.8 | 32.11 | 15360.1 |  |
| 4 | 1.000 | 0.800 | 28 | 50.80 | 349.4 | 228.1 | 26.43 | 17752.6 |  |
| 5 | 1.250 | 1.250 | 34 | 61.69 | 261.7 | 145.8 | 35.38 | 16142.1 |  |
| 6 | 0.800 | 0.800 | 25 | 45.36 | 341.4 | 228.1 | 23.25 | 15487.1 |  |
| 7 | 1.562 | 1.000 | 44 | 79.83 | 314.6 | 182.3 | 38.64 | 25114.5 |  |
| 8 | 0.640 | 1.000 | 26 | 47.17 | 331.1 | 222.1 | 23.20 | 15620.2 |  |
| 9 | 1.000 | 1.562 | 38 | 68.95 | 254.7 | 141.8 | 35.02 | 17560.3 |  |
| 10 | 1.000 | 0.640 | 28 | 50.80 | 415.0 | 285.0 | 24.73 | 21084.2 |  |
| 11 | 0.800 | 1.250 | 31 | 56.25 | 285.7 | 177.7 | 28.85 | 16069.5 |  |
| 12 | 0.640 | 0.800 | 24 | 43.55 | 336.8 | 228.1 | 21.32 | 14665.0 |  |
| 13 | 0.512 | 1.000 | 25 | 45.36 | 391.4 | 277.5 | 21.61 | 17754.6 |  |
| 14 | 0.800 | 1.562 | 37 | 67.13 | 293.5 | 177.7 | 33.02 | 19703.7 |  |
| 15 | 0.800 | 0.640 | 25 | 45.36 | 405.4 | 285.0 | 21.39 | 18386.7 |  |

Choice: N factor 0.800, P factor 1.000.
