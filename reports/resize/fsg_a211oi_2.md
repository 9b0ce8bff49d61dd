# fsg_a211oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 29 | 52.62 | 312.5 | 182.3 | 20.77 | 16444.4 | yes |
| 1 | 1.250 | 1.000 | 29 | 52.62 | 313.2 | 182.3 | 20.04 | 16477.4 |  |
| 2 | 0.800 | 1.000 | 29 | 52.62 | 315.2 | 182.3 | 19.49 | 16586.7 |  |
| 3 | 1.000 | 1.250 | 37 | 67.13 | 275.5 | 145.8 | 24.73 | 18493.1 |  |
| 4 | 1.000 | 0.800 | 24 | 43.55 | 365.6 | 227.9 | 17.98 | 15920.7 |  |
| 5 | 1.250 | 1.250 | 37 | 67.13 | 270.0 | 145.8 | 23.08 | 18124.2 |  |
| 6 | 0.800 | 0.800 | 24 | 43.55 | 358.1 | 227.9 | 16.20 | 15591.7 |  |
| 7 | 1.562 | 1.000 | 30 | 54.43 | 321.5 | 182.3 | 22.25 | 17501.4 |  |
| 8 | 0.640 | 1.000 | 29 | 52.62 | 371.7 | 222.1 | 18.35 | 19558.1 |  |
| 9 | 1.000 | 1.562 | 46 | 83.46 | 287.8 | 141.8 | 29.22 | 24022.5 |  |
| 10 | 1.000 | 0.640 | 20 | 36.29 | 430.6 | 284.9 | 15.01 | 15625.5 |  |

Choice: N factor 1.000, P factor 1.000.
