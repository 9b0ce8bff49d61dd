# fsg_o31ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 14 | 25.40 | 311.7 | 182.3 | 11.80 | 7918.5 | yes |
| 1 | 1.250 | 1.000 | 15 | 27.22 | 316.6 | 182.3 | 12.34 | 8615.6 |  |
| 2 | 0.800 | 1.000 | 14 | 25.40 | 311.3 | 182.3 | 10.52 | 7907.0 | yes |
| 3 | 1.000 | 1.250 | 17 | 30.84 | 274.4 | 145.8 | 14.12 | 8465.3 |  |
| 4 | 1.000 | 0.800 | 14 | 25.40 | 367.0 | 228.1 | 10.87 | 9322.1 |  |
| 5 | 1.250 | 1.250 | 19 | 34.47 | 275.7 | 145.8 | 14.92 | 9505.0 |  |
| 6 | 0.800 | 0.800 | 14 | 25.40 | 356.3 | 228.1 | 9.60 | 9051.6 |  |
| 7 | 1.562 | 1.000 | 19 | 34.47 | 331.1 | 182.3 | 14.76 | 11414.0 |  |
| 8 | 0.640 | 1.000 | 14 | 25.40 | 369.3 | 220.9 | 9.62 | 9381.6 |  |
| 9 | 1.000 | 1.562 | 20 | 36.29 | 282.9 | 141.8 | 14.88 | 10265.7 |  |
| 10 | 1.000 | 0.640 | 11 | 19.96 | 433.8 | 285.5 | 9.81 | 8658.1 |  |
| 11 | 0.800 | 1.250 | 18 | 32.66 | 328.5 | 177.9 | 13.37 | 10727.1 |  |
| 12 | 0.640 | 0.800 | 14 | 25.40 | 358.3 | 228.1 | 8.69 | 9102.0 |  |
| 13 | 0.512 | 1.000 | 14 | 25.40 | 443.8 | 276.2 | 9.56 | 11273.3 |  |
| 14 | 0.800 | 1.562 | 20 | 36.29 | 338.6 | 177.9 | 13.75 | 12288.7 |  |
| 15 | 0.800 | 0.640 | 11 | 19.96 | 422.2 | 285.5 | 8.76 | 8426.1 |  |

Choice: N factor 0.800, P factor 1.000.
