# fsg_o221ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 18 | 32.66 | 342.9 | 182.3 | 14.81 | 11200.2 | yes |
| 1 | 1.250 | 1.000 | 25 | 45.36 | 365.8 | 182.3 | 17.84 | 16593.1 |  |
| 2 | 0.800 | 1.000 | 18 | 32.66 | 329.7 | 182.3 | 13.23 | 10767.9 | yes |
| 3 | 1.000 | 1.250 | 18 | 32.66 | 290.9 | 145.8 | 15.46 | 9500.4 |  |
| 4 | 1.000 | 0.800 | 18 | 32.66 | 405.6 | 228.1 | 13.71 | 13248.0 |  |
| 5 | 1.250 | 1.250 | 25 | 45.36 | 306.9 | 145.8 | 18.42 | 13922.1 |  |
| 6 | 0.800 | 0.800 | 18 | 32.66 | 389.1 | 228.1 | 12.13 | 12707.5 |  |
| 7 | 1.562 | 1.000 | 29 | 52.62 | 387.4 | 182.3 | 20.98 | 20386.2 |  |
| 8 | 0.640 | 1.000 | 14 | 25.40 | 357.1 | 221.7 | 11.27 | 9071.9 |  |
| 9 | 1.000 | 1.562 | 23 | 41.73 | 278.9 | 141.8 | 17.74 | 11640.3 |  |
| 10 | 1.000 | 0.640 | 18 | 32.66 | 485.0 | 285.5 | 13.03 | 15838.9 |  |
| 11 | 0.800 | 1.250 | 18 | 32.66 | 320.4 | 177.9 | 14.09 | 10465.2 |  |
| 12 | 0.640 | 0.800 | 14 | 25.40 | 374.2 | 228.1 | 10.34 | 9504.6 |  |
| 13 | 0.512 | 1.000 | 14 | 25.40 | 429.6 | 276.2 | 10.41 | 10911.4 |  |
| 14 | 0.800 | 1.562 | 23 | 41.73 | 331.8 | 177.9 | 16.00 | 13845.9 |  |
| 15 | 0.800 | 0.640 | 18 | 32.66 | 467.1 | 285.5 | 11.56 | 15255.3 |  |

Choice: N factor 0.800, P factor 1.000.
