# fsg_a31oi_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 14 | 25.40 | 319.7 | 182.3 | 7.73 | 8121.9 | yes |
| 1 | 1.250 | 1.000 | 17 | 30.84 | 334.4 | 182.3 | 8.97 | 10314.3 |  |
| 2 | 0.800 | 1.000 | 14 | 25.40 | 311.6 | 182.3 | 7.09 | 7916.2 | yes |
| 3 | 1.000 | 1.250 | 15 | 27.22 | 267.9 | 145.6 | 8.13 | 7292.5 |  |
| 4 | 1.000 | 0.800 | 14 | 25.40 | 377.5 | 228.1 | 7.11 | 9588.4 |  |
| 5 | 1.250 | 1.250 | 19 | 34.47 | 279.4 | 145.6 | 9.71 | 9633.5 |  |
| 6 | 0.800 | 0.800 | 14 | 25.40 | 367.2 | 228.1 | 6.46 | 9327.9 |  |
| 7 | 1.562 | 1.000 | 20 | 36.29 | 346.8 | 182.3 | 10.36 | 12584.0 |  |
| 8 | 0.640 | 1.000 | 12 | 21.77 | 336.9 | 221.7 | 6.23 | 7336.0 |  |
| 9 | 1.000 | 1.562 | 19 | 34.47 | 251.4 | 141.8 | 9.23 | 8666.6 |  |
| 10 | 1.000 | 0.640 | 14 | 25.40 | 450.1 | 285.5 | 6.65 | 11434.3 |  |
| 11 | 0.800 | 1.250 | 15 | 27.22 | 290.4 | 177.9 | 7.78 | 7903.9 |  |
| 12 | 0.640 | 0.800 | 12 | 21.77 | 357.6 | 228.1 | 5.65 | 7785.3 |  |
| 13 | 0.512 | 1.000 | 12 | 21.77 | 399.3 | 276.2 | 5.78 | 8694.4 |  |
| 14 | 0.800 | 1.562 | 19 | 34.47 | 300.2 | 177.9 | 8.66 | 10349.6 |  |
| 15 | 0.800 | 0.640 | 14 | 25.40 | 437.4 | 285.5 | 5.97 | 11110.7 |  |

Choice: N factor 0.800, P factor 1.000.
