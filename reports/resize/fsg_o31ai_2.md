# fsg_o31ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 26 | 47.17 | 310.8 | 182.3 | 22.57 | 14663.8 | yes |
| 1 | 1.250 | 1.000 | 27 | 48.99 | 321.3 | 182.3 | 25.22 | 15738.2 |  |
| 2 | 0.800 | 1.000 | 26 | 47.17 | 312.9 | 182.3 | 20.54 | 14758.8 |  |
| 3 | 1.000 | 1.250 | 32 | 58.06 | 272.5 | 145.8 | 24.94 | 15818.9 |  |
| 4 | 1.000 | 0.800 | 23 | 41.73 | 365.6 | 228.1 | 20.72 | 15258.1 |  |
| 5 | 1.250 | 1.250 | 34 | 61.69 | 272.5 | 145.8 | 27.98 | 16812.0 |  |
| 6 | 0.800 | 0.800 | 23 | 41.73 | 356.4 | 228.1 | 19.01 | 14873.5 |  |
| 7 | 1.562 | 1.000 | 32 | 58.06 | 333.4 | 182.3 | 28.61 | 19355.5 |  |
| 8 | 0.640 | 1.000 | 26 | 47.17 | 365.8 | 222.1 | 18.90 | 17256.8 |  |
| 9 | 1.000 | 1.562 | 40 | 72.58 | 285.8 | 141.8 | 29.48 | 20742.4 |  |
| 10 | 1.000 | 0.640 | 19 | 34.47 | 430.4 | 285.5 | 18.69 | 14836.0 |  |

Choice: N factor 1.000, P factor 1.000.
