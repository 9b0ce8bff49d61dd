# fsg_nor2_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 19 | 34.47 | 275.4 | 182.3 | 18.40 | 9495.6 | yes |
| 1 | 1.250 | 1.000 | 19 | 34.47 | 275.9 | 182.3 | 18.54 | 9510.9 |  |
| 2 | 0.800 | 1.000 | 19 | 34.47 | 294.2 | 182.3 | 17.22 | 10142.7 |  |
| 3 | 1.000 | 1.250 | 24 | 43.55 | 255.9 | 145.8 | 21.72 | 11143.7 |  |
| 4 | 1.000 | 0.800 | 17 | 30.84 | 323.1 | 227.6 | 15.92 | 9966.3 |  |
| 5 | 1.250 | 1.250 | 24 | 43.55 | 237.0 | 145.8 | 21.37 | 10319.0 |  |
| 6 | 0.800 | 0.800 | 17 | 30.84 | 321.8 | 227.6 | 15.21 | 9925.7 |  |
| 7 | 1.562 | 1.000 | 19 | 34.47 | 277.8 | 182.3 | 20.00 | 9578.0 |  |
| 8 | 0.640 | 1.000 | 19 | 34.47 | 343.7 | 222.1 | 15.67 | 11847.0 |  |
| 9 | 1.000 | 1.562 | 30 | 54.43 | 262.8 | 141.8 | 25.89 | 14303.3 |  |
| 10 | 1.000 | 0.640 | 15 | 27.22 | 383.8 | 285.0 | 13.80 | 10445.7 |  |

Choice: N factor 1.000, P factor 1.000.
