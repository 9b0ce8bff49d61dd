# fsg_o22ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 12 | 21.77 | 305.2 | 182.3 | 9.47 | 6645.9 | yes |
| 1 | 1.250 | 1.000 | 15 | 27.22 | 316.1 | 182.3 | 10.91 | 8603.0 |  |
| 2 | 0.800 | 1.000 | 12 | 21.77 | 302.2 | 182.3 | 8.66 | 6580.3 | yes |
| 3 | 1.000 | 1.250 | 15 | 27.22 | 263.3 | 145.6 | 10.92 | 7166.1 |  |
| 4 | 1.000 | 0.800 | 12 | 21.77 | 360.5 | 228.1 | 8.57 | 7848.6 |  |
| 5 | 1.250 | 1.250 | 15 | 27.22 | 264.1 | 145.6 | 11.22 | 7188.0 |  |
| 6 | 0.800 | 0.800 | 12 | 21.77 | 352.0 | 228.1 | 7.76 | 7664.8 |  |
| 7 | 1.562 | 1.000 | 19 | 34.47 | 328.5 | 182.3 | 12.50 | 11323.5 |  |
| 8 | 0.640 | 1.000 | 12 | 21.77 | 358.3 | 220.9 | 8.07 | 7801.0 |  |
| 9 | 1.000 | 1.562 | 20 | 36.29 | 274.1 | 141.8 | 12.88 | 9945.9 |  |
| 10 | 1.000 | 0.640 | 12 | 21.77 | 431.3 | 285.5 | 8.05 | 9389.9 |  |
| 11 | 0.800 | 1.250 | 15 | 27.22 | 312.3 | 177.9 | 10.22 | 8500.0 |  |
| 12 | 0.640 | 0.800 | 12 | 21.77 | 348.9 | 228.1 | 7.17 | 7597.2 |  |
| 13 | 0.512 | 1.000 | 12 | 21.77 | 428.3 | 276.2 | 7.74 | 9326.3 |  |
| 14 | 0.800 | 1.562 | 20 | 36.29 | 326.9 | 177.9 | 12.27 | 11863.5 |  |
| 15 | 0.800 | 0.640 | 12 | 21.77 | 420.4 | 285.5 | 7.26 | 9153.1 |  |

Choice: N factor 0.800, P factor 1.000.
