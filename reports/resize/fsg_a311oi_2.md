# fsg_a311oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 35 | 63.50 | 339.8 | 182.3 | 22.54 | 21580.2 | yes |
| 1 | 1.250 | 1.000 | 42 | 76.20 | 350.5 | 182.3 | 23.72 | 26710.5 |  |
| 2 | 0.800 | 1.000 | 35 | 63.50 | 330.2 | 182.3 | 21.11 | 20969.5 | yes |
| 3 | 1.000 | 1.250 | 46 | 83.46 | 292.9 | 145.8 | 27.11 | 24443.1 |  |
| 4 | 1.000 | 0.800 | 33 | 59.88 | 397.5 | 227.9 | 19.88 | 23802.5 |  |
| 5 | 1.250 | 1.250 | 46 | 83.46 | 300.0 | 145.8 | 26.32 | 25036.3 |  |
| 6 | 0.800 | 0.800 | 29 | 52.62 | 383.9 | 227.9 | 17.68 | 20199.2 |  |
| 7 | 1.562 | 1.000 | 48 | 87.09 | 368.0 | 182.3 | 27.13 | 32045.9 |  |
| 8 | 0.640 | 1.000 | 35 | 63.50 | 374.5 | 221.7 | 19.61 | 23783.9 |  |
| 9 | 1.000 | 1.562 | 57 | 103.42 | 293.7 | 141.8 | 31.56 | 30378.6 |  |
| 10 | 1.000 | 0.640 | 31 | 56.25 | 475.9 | 284.9 | 17.73 | 26765.8 |  |
| 11 | 0.800 | 1.250 | 46 | 83.46 | 327.5 | 177.9 | 24.95 | 27332.9 |  |
| 12 | 0.640 | 0.800 | 29 | 52.62 | 377.0 | 227.9 | 16.82 | 19838.0 |  |
| 13 | 0.512 | 1.000 | 35 | 63.50 | 445.7 | 276.2 | 18.18 | 28305.2 |  |
| 14 | 0.800 | 1.562 | 57 | 103.42 | 348.7 | 177.9 | 29.18 | 36061.5 |  |
| 15 | 0.800 | 0.640 | 27 | 48.99 | 458.1 | 284.9 | 15.62 | 22439.4 |  |

Choice: N factor 0.800, P factor 1.000.
