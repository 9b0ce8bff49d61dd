# fsg_a32oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 32 | 58.06 | 341.5 | 182.3 | 22.18 | 19828.5 | yes |
| 1 | 1.250 | 1.000 | 40 | 72.58 | 358.0 | 182.3 | 25.86 | 25980.6 |  |
| 2 | 0.800 | 1.000 | 27 | 48.99 | 329.7 | 182.3 | 20.67 | 16150.7 | yes |
| 3 | 1.000 | 1.250 | 32 | 58.06 | 292.0 | 145.8 | 24.04 | 16956.1 |  |
| 4 | 1.000 | 0.800 | 32 | 58.06 | 402.6 | 228.1 | 20.34 | 23377.0 |  |
| 5 | 1.250 | 1.250 | 40 | 72.58 | 300.0 | 145.8 | 26.69 | 21772.7 |  |
| 6 | 0.800 | 0.800 | 27 | 48.99 | 388.0 | 228.1 | 18.56 | 19005.8 |  |
| 7 | 1.562 | 1.000 | 50 | 90.72 | 379.9 | 182.3 | 30.17 | 34460.9 |  |
| 8 | 0.640 | 1.000 | 24 | 43.55 | 346.8 | 222.1 | 17.56 | 15102.0 |  |
| 9 | 1.000 | 1.562 | 40 | 72.58 | 270.2 | 141.8 | 27.46 | 19611.8 |  |
| 10 | 1.000 | 0.640 | 32 | 58.06 | 479.9 | 285.0 | 18.83 | 27862.4 |  |
| 11 | 0.800 | 1.250 | 29 | 52.62 | 301.3 | 177.9 | 21.39 | 15851.8 |  |
| 12 | 0.640 | 0.800 | 24 | 43.55 | 374.8 | 228.1 | 15.83 | 16320.8 |  |
| 13 | 0.512 | 1.000 | 24 | 43.55 | 419.3 | 277.1 | 16.41 | 18259.5 |  |
| 14 | 0.800 | 1.562 | 40 | 72.58 | 317.8 | 177.9 | 25.37 | 23067.8 |  |
| 15 | 0.800 | 0.640 | 27 | 48.99 | 461.5 | 285.0 | 17.04 | 22609.6 |  |

Choice: N factor 0.800, P factor 1.000.
