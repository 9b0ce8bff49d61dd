# fsg_o221ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 35 | 63.50 | 347.9 | 182.3 | 29.53 | 22090.8 | yes |
| 1 | 1.250 | 1.000 | 46 | 83.46 | 366.5 | 182.3 | 34.67 | 30591.3 |  |
| 2 | 0.800 | 1.000 | 29 | 52.62 | 330.7 | 182.3 | 25.07 | 17401.4 | yes |
| 3 | 1.000 | 1.250 | 35 | 63.50 | 291.3 | 145.8 | 30.67 | 18498.8 |  |
| 4 | 1.000 | 0.800 | 35 | 63.50 | 410.1 | 228.1 | 27.15 | 26042.1 |  |
| 5 | 1.250 | 1.250 | 46 | 83.46 | 306.2 | 145.8 | 35.41 | 25559.6 |  |
| 6 | 0.800 | 0.800 | 29 | 52.62 | 389.5 | 228.1 | 23.00 | 20496.8 |  |
| 7 | 1.562 | 1.000 | 57 | 103.42 | 391.6 | 182.3 | 40.38 | 40502.8 |  |
| 8 | 0.640 | 1.000 | 25 | 45.36 | 360.2 | 221.7 | 21.88 | 16339.1 |  |
| 9 | 1.000 | 1.562 | 38 | 68.95 | 281.3 | 141.8 | 33.56 | 19393.1 |  |
| 10 | 1.000 | 0.640 | 35 | 63.50 | 487.6 | 285.5 | 26.01 | 30961.9 |  |
| 11 | 0.800 | 1.250 | 29 | 52.62 | 317.5 | 177.4 | 26.71 | 16704.1 |  |
| 12 | 0.640 | 0.800 | 25 | 45.36 | 375.2 | 228.1 | 20.01 | 17020.0 |  |
| 13 | 0.512 | 1.000 | 25 | 45.36 | 433.2 | 276.2 | 20.19 | 19649.0 |  |
| 14 | 0.800 | 1.562 | 37 | 67.13 | 336.4 | 177.4 | 30.33 | 22583.5 |  |
| 15 | 0.800 | 0.640 | 29 | 52.62 | 465.2 | 285.5 | 22.04 | 24478.6 |  |

Choice: N factor 0.800, P factor 1.000.
