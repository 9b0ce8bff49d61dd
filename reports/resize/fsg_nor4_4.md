# fsg_nor4_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 71 | 128.82 | 327.2 | 182.3 | 59.53 | 42148.5 | yes |
| 1 | 1.250 | 1.000 | 71 | 128.82 | 316.7 | 182.3 | 52.24 | 40793.2 | yes |
| 2 | 0.800 | 1.000 | 71 | 128.82 | 370.9 | 182.3 | 55.79 | 47783.6 |  |
| 3 | 1.000 | 1.250 | 88 | 159.67 | 333.7 | 145.8 | 72.41 | 53286.5 |  |
| 4 | 1.000 | 0.800 | 59 | 107.05 | 377.7 | 227.4 | 51.52 | 40436.8 |  |
| 5 | 1.250 | 1.250 | 88 | 159.67 | 280.1 | 145.8 | 62.29 | 44727.6 |  |
| 6 | 0.800 | 0.800 | 58 | 105.24 | 370.5 | 227.4 | 48.54 | 38991.2 |  |
| 7 | 1.562 | 1.000 | 71 | 128.82 | 320.5 | 182.3 | 54.84 | 41291.3 |  |
| 8 | 0.640 | 1.000 | 71 | 128.82 | 431.5 | 222.1 | 47.39 | 55587.9 |  |
| 9 | 1.000 | 1.562 | 110 | 199.58 | 362.1 | 141.8 | 89.20 | 72268.6 |  |
| 10 | 1.000 | 0.640 | 49 | 88.91 | 435.8 | 284.2 | 41.28 | 38741.6 |  |
| 11 | 1.250 | 0.800 | 58 | 105.24 | 368.9 | 227.4 | 46.72 | 38820.8 |  |
| 12 | 1.562 | 1.250 | 88 | 159.67 | 283.5 | 145.8 | 64.99 | 45259.6 |  |
| 13 | 1.953 | 1.000 | 71 | 128.82 | 333.9 | 182.3 | 64.22 | 43011.0 |  |
| 14 | 1.250 | 1.562 | 109 | 197.77 | 298.0 | 116.7 | 74.21 | 58937.5 |  |
| 15 | 1.250 | 0.640 | 49 | 88.91 | 431.0 | 284.2 | 38.38 | 38318.6 |  |

Choice: N factor 1.250, P factor 1.000.
