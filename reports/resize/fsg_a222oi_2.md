# fsg_a222oi_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 42 | 76.20 | 352.6 | 182.3 | 32.55 | 26871.8 | yes |
| 1 | 1.250 | 1.000 | 42 | 76.20 | 363.2 | 182.3 | 34.66 | 27674.2 |  |
| 2 | 0.800 | 1.000 | 42 | 76.20 | 351.9 | 182.3 | 30.47 | 26820.1 | yes |
| 3 | 1.000 | 1.250 | 54 | 97.98 | 309.0 | 145.8 | 38.92 | 30270.7 |  |
| 4 | 1.000 | 0.800 | 34 | 61.69 | 418.0 | 227.9 | 28.53 | 25786.5 |  |
| 5 | 1.250 | 1.250 | 54 | 97.98 | 315.6 | 145.8 | 40.15 | 30917.9 |  |
| 6 | 0.800 | 0.800 | 34 | 61.69 | 403.1 | 227.9 | 26.84 | 24868.1 |  |
| 7 | 1.562 | 1.000 | 47 | 85.28 | 382.5 | 182.3 | 38.86 | 32614.7 |  |
| 8 | 0.640 | 1.000 | 42 | 76.20 | 413.1 | 222.1 | 28.83 | 31477.4 |  |
| 9 | 1.000 | 1.562 | 67 | 121.56 | 332.4 | 141.8 | 45.03 | 40406.2 |  |
| 10 | 1.000 | 0.640 | 30 | 54.43 | 489.3 | 284.9 | 25.05 | 26634.9 |  |
| 11 | 0.800 | 1.250 | 54 | 97.98 | 373.0 | 177.9 | 36.65 | 36543.7 |  |
| 12 | 0.640 | 0.800 | 34 | 61.69 | 395.8 | 227.9 | 24.78 | 24414.9 |  |
| 13 | 0.512 | 1.000 | 42 | 76.20 | 502.2 | 277.1 | 27.56 | 38273.0 |  |
| 14 | 0.800 | 1.562 | 67 | 121.56 | 404.0 | 177.9 | 42.82 | 49110.8 |  |
| 15 | 0.800 | 0.640 | 30 | 54.43 | 475.7 | 284.9 | 23.02 | 25891.8 |  |

Choice: N factor 0.800, P factor 1.000.
