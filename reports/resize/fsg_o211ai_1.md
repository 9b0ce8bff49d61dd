# fsg_o211ai_1: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 325.1 | 182.3 | 11.63 | 8846.8 | yes |
| 1 | 1.250 | 1.000 | 19 | 34.47 | 344.1 | 182.3 | 14.26 | 11862.1 |  |
| 2 | 0.800 | 1.000 | 15 | 27.22 | 315.0 | 182.3 | 10.30 | 8573.2 | yes |
| 3 | 1.000 | 1.250 | 15 | 27.22 | 276.9 | 145.8 | 12.27 | 7535.9 |  |
| 4 | 1.000 | 0.800 | 15 | 27.22 | 383.6 | 228.1 | 10.89 | 10438.9 |  |
| 5 | 1.250 | 1.250 | 20 | 36.29 | 291.6 | 145.8 | 15.17 | 10581.8 |  |
| 6 | 0.800 | 0.800 | 15 | 27.22 | 371.0 | 228.1 | 9.57 | 10097.9 |  |
| 7 | 1.562 | 1.000 | 24 | 43.55 | 357.0 | 182.3 | 15.86 | 15545.2 |  |
| 8 | 0.640 | 1.000 | 12 | 21.77 | 331.7 | 221.7 | 9.05 | 7222.5 |  |
| 9 | 1.000 | 1.562 | 17 | 30.84 | 253.7 | 141.8 | 13.98 | 7824.6 |  |
| 10 | 1.000 | 0.640 | 15 | 27.22 | 459.9 | 285.5 | 10.57 | 12516.7 |  |
| 11 | 0.800 | 1.250 | 15 | 27.22 | 291.0 | 177.9 | 11.06 | 7919.7 |  |
| 12 | 0.640 | 0.800 | 12 | 21.77 | 360.9 | 228.1 | 8.36 | 7858.7 |  |
| 13 | 0.512 | 1.000 | 12 | 21.77 | 398.0 | 276.2 | 8.23 | 8666.2 |  |
| 14 | 0.800 | 1.562 | 17 | 30.84 | 300.4 | 177.9 | 12.47 | 9266.3 |  |
| 15 | 0.800 | 0.640 | 15 | 27.22 | 442.6 | 285.5 | 9.12 | 12044.7 |  |

Choice: N factor 0.800, P factor 1.000.
