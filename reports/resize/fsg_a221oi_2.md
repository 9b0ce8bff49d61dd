# fsg_a221oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 35 | 63.50 | 333.6 | 182.3 | 24.87 | 21183.0 | yes |
| 1 | 1.250 | 1.000 | 35 | 63.50 | 337.9 | 182.3 | 25.44 | 21455.9 |  |
| 2 | 0.800 | 1.000 | 35 | 63.50 | 327.6 | 182.3 | 22.92 | 20806.7 | yes |
| 3 | 1.000 | 1.250 | 46 | 83.46 | 289.2 | 145.8 | 29.33 | 24137.3 |  |
| 4 | 1.000 | 0.800 | 29 | 52.62 | 391.7 | 227.9 | 21.58 | 20607.9 |  |
| 5 | 1.250 | 1.250 | 46 | 83.46 | 292.4 | 145.8 | 29.18 | 24406.2 |  |
| 6 | 0.800 | 0.800 | 29 | 52.62 | 380.3 | 227.9 | 19.98 | 20013.1 |  |
| 7 | 1.562 | 1.000 | 38 | 68.95 | 350.0 | 182.3 | 27.90 | 24131.5 |  |
| 8 | 0.640 | 1.000 | 35 | 63.50 | 386.5 | 222.1 | 21.22 | 24545.2 |  |
| 9 | 1.000 | 1.562 | 57 | 103.42 | 307.2 | 141.8 | 34.51 | 31771.5 |  |
| 10 | 1.000 | 0.640 | 25 | 45.36 | 458.5 | 284.9 | 18.22 | 20797.8 |  |
| 11 | 0.800 | 1.250 | 46 | 83.46 | 346.4 | 177.9 | 26.90 | 28909.5 |  |
| 12 | 0.640 | 0.800 | 29 | 52.62 | 376.0 | 227.9 | 18.35 | 19781.9 |  |
| 13 | 0.512 | 1.000 | 35 | 63.50 | 469.2 | 277.1 | 20.17 | 29798.9 |  |
| 14 | 0.800 | 1.562 | 57 | 103.42 | 370.0 | 177.9 | 32.02 | 38270.5 |  |
| 15 | 0.800 | 0.640 | 25 | 45.36 | 448.4 | 284.9 | 16.84 | 20341.1 |  |

Choice: N factor 0.800, P factor 1.000.
