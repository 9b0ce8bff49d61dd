# fsg_o32ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 323.3 | 182.3 | 13.92 | 9386.3 | yes |
| 1 | 1.250 | 1.000 | 18 | 32.66 | 330.3 | 182.3 | 14.78 | 10786.0 |  |
| 2 | 0.800 | 1.000 | 16 | 29.03 | 329.3 | 182.3 | 12.71 | 9560.5 |  |
| 3 | 1.000 | 1.250 | 23 | 41.73 | 296.0 | 145.8 | 16.81 | 12352.9 |  |
| 4 | 1.000 | 0.800 | 16 | 29.03 | 384.0 | 228.1 | 12.59 | 11147.0 |  |
| 5 | 1.250 | 1.250 | 23 | 41.73 | 280.5 | 145.8 | 17.01 | 11706.1 |  |
| 6 | 0.800 | 0.800 | 16 | 29.03 | 371.6 | 228.1 | 11.37 | 10786.9 |  |
| 7 | 1.562 | 1.000 | 24 | 43.55 | 346.7 | 182.3 | 17.18 | 15098.0 |  |
| 8 | 0.640 | 1.000 | 16 | 29.03 | 391.9 | 220.9 | 11.83 | 11377.6 |  |
| 9 | 1.000 | 1.562 | 27 | 48.99 | 308.9 | 141.8 | 19.10 | 15134.4 |  |
| 10 | 1.000 | 0.640 | 15 | 27.22 | 453.8 | 285.5 | 11.40 | 12350.3 |  |

Choice: N factor 1.000, P factor 1.000.
