# fsg_a31oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 27 | 48.99 | 321.3 | 182.3 | 15.30 | 15740.0 | yes |
| 1 | 1.250 | 1.000 | 33 | 59.88 | 333.7 | 182.3 | 17.35 | 19980.4 |  |
| 2 | 0.800 | 1.000 | 23 | 41.73 | 310.7 | 182.3 | 13.44 | 12966.5 | yes |
| 3 | 1.000 | 1.250 | 28 | 50.80 | 271.5 | 145.8 | 16.55 | 13794.2 |  |
| 4 | 1.000 | 0.800 | 27 | 48.99 | 379.2 | 228.1 | 14.19 | 18577.5 |  |
| 5 | 1.250 | 1.250 | 34 | 61.69 | 280.7 | 145.8 | 18.62 | 17313.8 |  |
| 6 | 0.800 | 0.800 | 23 | 41.73 | 366.1 | 228.1 | 12.28 | 15278.7 |  |
| 7 | 1.562 | 1.000 | 40 | 72.58 | 349.1 | 182.3 | 20.40 | 25339.4 |  |
| 8 | 0.640 | 1.000 | 20 | 36.29 | 338.9 | 221.7 | 12.14 | 12299.3 |  |
| 9 | 1.000 | 1.562 | 32 | 58.06 | 254.3 | 141.8 | 19.60 | 14767.0 |  |
| 10 | 1.000 | 0.640 | 26 | 47.17 | 451.1 | 285.0 | 13.17 | 21278.6 |  |
| 11 | 0.800 | 1.250 | 24 | 43.55 | 291.2 | 177.9 | 14.63 | 12679.4 |  |
| 12 | 0.640 | 0.800 | 20 | 36.29 | 357.0 | 228.1 | 11.02 | 12955.6 |  |
| 13 | 0.512 | 1.000 | 20 | 36.29 | 401.3 | 276.2 | 11.30 | 14562.8 |  |
| 14 | 0.800 | 1.562 | 32 | 58.06 | 297.6 | 177.9 | 17.47 | 17276.9 |  |
| 15 | 0.800 | 0.640 | 21 | 38.10 | 436.8 | 285.0 | 11.58 | 16642.7 |  |

Choice: N factor 0.800, P factor 1.000.
