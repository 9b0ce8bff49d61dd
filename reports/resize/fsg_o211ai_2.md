# fsg_o211ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 29 | 52.62 | 331.7 | 182.3 | 24.71 | 17455.0 | yes |
| 1 | 1.250 | 1.000 | 37 | 67.13 | 348.4 | 182.3 | 30.09 | 23390.8 |  |
| 2 | 0.800 | 1.000 | 24 | 43.55 | 317.5 | 182.3 | 20.64 | 13826.5 | yes |
| 3 | 1.000 | 1.250 | 29 | 52.62 | 277.3 | 145.8 | 24.29 | 14591.7 |  |
| 4 | 1.000 | 0.800 | 29 | 52.62 | 390.4 | 228.1 | 23.00 | 20544.0 |  |
| 5 | 1.250 | 1.250 | 37 | 67.13 | 289.5 | 145.8 | 28.37 | 19432.8 |  |
| 6 | 0.800 | 0.800 | 24 | 43.55 | 373.3 | 228.1 | 19.14 | 16256.5 |  |
| 7 | 1.562 | 1.000 | 46 | 83.46 | 368.9 | 182.3 | 36.01 | 30787.2 |  |
| 8 | 0.640 | 1.000 | 20 | 36.29 | 335.6 | 221.7 | 17.93 | 12178.5 |  |
| 9 | 1.000 | 1.562 | 30 | 54.43 | 253.1 | 141.8 | 26.89 | 13777.3 |  |
| 10 | 1.000 | 0.640 | 29 | 52.62 | 463.8 | 285.5 | 21.68 | 24403.2 |  |
| 11 | 0.800 | 1.250 | 24 | 43.55 | 285.8 | 177.4 | 21.40 | 12445.6 |  |
| 12 | 0.640 | 0.800 | 20 | 36.29 | 362.5 | 228.1 | 16.51 | 13155.7 |  |
| 13 | 0.512 | 1.000 | 20 | 36.29 | 400.1 | 276.2 | 16.21 | 14519.9 |  |
| 14 | 0.800 | 1.562 | 28 | 50.80 | 295.3 | 177.4 | 24.03 | 15004.6 |  |
| 15 | 0.800 | 0.640 | 24 | 43.55 | 443.8 | 285.5 | 18.14 | 19325.1 |  |

Choice: N factor 0.800, P factor 1.000.
