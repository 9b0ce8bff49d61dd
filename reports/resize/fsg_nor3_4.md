# fsg_nor3_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 42 | 76.20 | 295.6 | 182.3 | 36.10 | 22525.8 | yes |
| 1 | 1.250 | 1.000 | 42 | 76.20 | 293.4 | 182.3 | 33.50 | 22359.3 | yes |
| 2 | 0.800 | 1.000 | 42 | 76.20 | 326.0 | 182.3 | 33.92 | 24842.1 |  |
| 3 | 1.000 | 1.250 | 50 | 90.72 | 288.8 | 145.8 | 43.06 | 26198.0 |  |
| 4 | 1.000 | 0.800 | 35 | 63.50 | 344.6 | 227.9 | 30.41 | 21883.5 |  |
| 5 | 1.250 | 1.250 | 50 | 90.72 | 253.5 | 145.8 | 39.17 | 23001.7 |  |
| 6 | 0.800 | 0.800 | 35 | 63.50 | 341.6 | 227.9 | 28.56 | 21691.6 |  |
| 7 | 1.562 | 1.000 | 42 | 76.20 | 296.0 | 182.3 | 35.50 | 22559.6 |  |
| 8 | 0.640 | 1.000 | 42 | 76.20 | 380.3 | 222.1 | 29.52 | 28977.0 |  |
| 9 | 1.000 | 1.562 | 63 | 114.31 | 304.7 | 141.8 | 52.26 | 34827.1 |  |
| 10 | 1.000 | 0.640 | 29 | 52.62 | 406.1 | 284.9 | 25.59 | 21370.4 |  |
| 11 | 1.250 | 0.800 | 35 | 63.50 | 343.0 | 227.9 | 28.82 | 21783.0 |  |
| 12 | 1.562 | 1.250 | 50 | 90.72 | 255.8 | 145.8 | 41.24 | 23209.5 |  |
| 13 | 1.953 | 1.000 | 42 | 76.20 | 301.4 | 182.3 | 40.10 | 22965.8 |  |
| 14 | 1.250 | 1.562 | 63 | 114.31 | 257.2 | 116.7 | 46.36 | 29404.5 |  |
| 15 | 1.250 | 0.640 | 29 | 52.62 | 405.6 | 284.9 | 24.98 | 21344.3 |  |

Choice: N factor 1.250, P factor 1.000.
