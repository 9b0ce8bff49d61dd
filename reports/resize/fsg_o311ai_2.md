# fsg_o311ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 35 | 63.50 | 347.6 | 182.3 | 32.22 | 22073.2 | yes |
| 1 | 1.250 | 1.000 | 46 | 83.46 | 369.5 | 182.3 | 39.50 | 30836.0 |  |
| 2 | 0.800 | 1.000 | 32 | 58.06 | 334.5 | 182.3 | 29.07 | 19422.1 | yes |
| 3 | 1.000 | 1.250 | 42 | 76.20 | 294.8 | 145.8 | 35.45 | 22463.0 |  |
| 4 | 1.000 | 0.800 | 35 | 63.50 | 411.2 | 228.1 | 30.91 | 26115.3 |  |
| 5 | 1.250 | 1.250 | 46 | 83.46 | 306.9 | 145.8 | 39.72 | 25612.9 |  |
| 6 | 0.800 | 0.800 | 29 | 52.62 | 390.2 | 228.1 | 25.96 | 20533.7 |  |
| 7 | 1.562 | 1.000 | 57 | 103.42 | 394.4 | 182.3 | 47.01 | 40789.2 |  |
| 8 | 0.640 | 1.000 | 31 | 56.25 | 374.8 | 221.7 | 26.35 | 21079.6 |  |
| 9 | 1.000 | 1.562 | 48 | 87.09 | 294.7 | 141.8 | 40.72 | 25669.6 |  |
| 10 | 1.000 | 0.640 | 35 | 63.50 | 490.9 | 285.5 | 29.61 | 31171.4 |  |
| 11 | 0.800 | 1.250 | 38 | 68.95 | 330.5 | 177.4 | 31.27 | 22789.0 |  |
| 12 | 0.640 | 0.800 | 27 | 48.99 | 378.0 | 228.1 | 23.32 | 18518.8 |  |
| 13 | 0.512 | 1.000 | 31 | 56.25 | 446.2 | 276.2 | 23.81 | 25094.9 |  |
| 14 | 0.800 | 1.562 | 46 | 83.46 | 341.5 | 177.4 | 34.91 | 28499.0 |  |
| 15 | 0.800 | 0.640 | 29 | 52.62 | 466.2 | 285.5 | 25.10 | 24531.2 |  |

Choice: N factor 0.800, P factor 1.000.
