# fsg_a222oi_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 353.9 | 182.3 | 16.90 | 13486.1 | yes |
| 1 | 1.250 | 1.000 | 23 | 41.73 | 361.2 | 182.3 | 17.49 | 15072.8 |  |
| 2 | 0.800 | 1.000 | 21 | 38.10 | 349.4 | 182.3 | 15.90 | 13313.3 | yes |
| 3 | 1.000 | 1.250 | 29 | 52.62 | 309.2 | 145.8 | 20.06 | 16269.6 |  |
| 4 | 1.000 | 0.800 | 21 | 38.10 | 414.9 | 228.1 | 14.91 | 15808.5 |  |
| 5 | 1.250 | 1.250 | 29 | 52.62 | 312.3 | 145.8 | 20.36 | 16433.3 |  |
| 6 | 0.800 | 0.800 | 21 | 38.10 | 402.6 | 228.1 | 13.83 | 15340.8 |  |
| 7 | 1.562 | 1.000 | 29 | 52.62 | 382.1 | 182.3 | 20.80 | 20103.3 |  |
| 8 | 0.640 | 1.000 | 21 | 38.10 | 419.4 | 220.9 | 15.06 | 15978.7 |  |
| 9 | 1.000 | 1.562 | 34 | 61.69 | 331.0 | 141.8 | 23.37 | 20418.6 |  |
| 10 | 1.000 | 0.640 | 17 | 30.84 | 491.4 | 284.9 | 12.92 | 15156.9 |  |
| 11 | 0.800 | 1.250 | 29 | 52.62 | 373.4 | 177.9 | 18.55 | 19646.4 |  |
| 12 | 0.640 | 0.800 | 21 | 38.10 | 397.3 | 228.1 | 12.95 | 15139.0 |  |
| 13 | 0.512 | 1.000 | 21 | 38.10 | 506.9 | 276.2 | 14.43 | 19314.4 |  |
| 14 | 0.800 | 1.562 | 34 | 61.69 | 403.7 | 177.9 | 22.53 | 24902.8 |  |
| 15 | 0.800 | 0.640 | 17 | 30.84 | 477.4 | 284.9 | 12.03 | 14725.1 |  |

Choice: N factor 0.800, P factor 1.000.
