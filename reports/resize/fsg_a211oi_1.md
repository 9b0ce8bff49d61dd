# fsg_a211oi_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 307.2 | 182.3 | 9.82 | 8360.6 | yes |
| 1 | 1.250 | 1.000 | 15 | 27.22 | 313.1 | 182.3 | 10.64 | 8522.1 |  |
| 2 | 0.800 | 1.000 | 15 | 27.22 | 311.0 | 182.3 | 9.34 | 8465.3 |  |
| 3 | 1.000 | 1.250 | 20 | 36.29 | 269.4 | 145.8 | 11.07 | 9777.0 |  |
| 4 | 1.000 | 0.800 | 15 | 27.22 | 361.0 | 228.1 | 8.73 | 9824.3 |  |
| 5 | 1.250 | 1.250 | 20 | 36.29 | 271.9 | 145.8 | 12.79 | 9868.4 |  |
| 6 | 0.800 | 0.800 | 15 | 27.22 | 357.3 | 228.1 | 8.25 | 9722.9 |  |
| 7 | 1.562 | 1.000 | 18 | 32.66 | 322.3 | 182.3 | 11.65 | 10527.3 |  |
| 8 | 0.640 | 1.000 | 15 | 27.22 | 370.4 | 220.9 | 8.90 | 10081.1 |  |
| 9 | 1.000 | 1.562 | 24 | 43.55 | 281.1 | 141.8 | 12.90 | 12241.2 |  |
| 10 | 1.000 | 0.640 | 12 | 21.77 | 430.5 | 284.9 | 7.56 | 9374.2 |  |

Choice: N factor 1.000, P factor 1.000.
