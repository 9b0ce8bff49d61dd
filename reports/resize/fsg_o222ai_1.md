# fsg_o222ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 359.1 | 182.3 | 16.62 | 13680.7 | yes |
| 1 | 1.250 | 1.000 | 29 | 52.62 | 383.1 | 182.3 | 19.37 | 20158.7 |  |
| 2 | 0.800 | 1.000 | 21 | 38.10 | 343.4 | 182.3 | 14.94 | 13083.7 | yes |
| 3 | 1.000 | 1.250 | 23 | 41.73 | 298.1 | 145.6 | 17.08 | 12439.9 |  |
| 4 | 1.000 | 0.800 | 21 | 38.10 | 425.8 | 228.1 | 15.16 | 16223.5 |  |
| 5 | 1.250 | 1.250 | 29 | 52.62 | 317.3 | 145.6 | 19.98 | 16698.1 |  |
| 6 | 0.800 | 0.800 | 21 | 38.10 | 406.5 | 228.1 | 13.49 | 15489.5 |  |
| 7 | 1.562 | 1.000 | 34 | 61.69 | 409.7 | 182.3 | 22.70 | 25276.8 |  |
| 8 | 0.640 | 1.000 | 17 | 30.84 | 383.5 | 221.7 | 12.84 | 11829.9 |  |
| 9 | 1.000 | 1.562 | 29 | 52.62 | 303.6 | 141.8 | 20.42 | 15974.9 |  |
| 10 | 1.000 | 0.640 | 21 | 38.10 | 509.0 | 285.5 | 13.97 | 19392.8 |  |
| 11 | 0.800 | 1.250 | 23 | 41.73 | 342.7 | 177.9 | 15.64 | 14303.3 |  |
| 12 | 0.640 | 0.800 | 17 | 30.84 | 387.9 | 228.1 | 11.58 | 11963.9 |  |
| 13 | 0.512 | 1.000 | 17 | 30.84 | 458.9 | 276.2 | 11.94 | 14156.2 |  |
| 14 | 0.800 | 1.562 | 29 | 52.62 | 362.3 | 177.9 | 18.98 | 19063.0 |  |
| 15 | 0.800 | 0.640 | 21 | 38.10 | 488.9 | 285.5 | 12.70 | 18629.7 |  |

Choice: N factor 0.800, P factor 1.000.
