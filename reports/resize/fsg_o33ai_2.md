# fsg_o33ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 43 | 78.02 | 340.5 | 182.3 | 32.99 | 26565.0 | yes |
| 1 | 1.250 | 1.000 | 43 | 78.02 | 349.4 | 182.3 | 34.15 | 27259.4 |  |
| 2 | 0.800 | 1.000 | 43 | 78.02 | 364.9 | 182.3 | 30.68 | 28471.3 |  |
| 3 | 1.000 | 1.250 | 55 | 99.79 | 332.7 | 145.8 | 39.05 | 33196.7 |  |
| 4 | 1.000 | 0.800 | 34 | 61.69 | 397.0 | 227.9 | 27.80 | 24492.2 |  |
| 5 | 1.250 | 1.250 | 55 | 99.79 | 298.7 | 145.8 | 39.15 | 29810.1 |  |
| 6 | 0.800 | 0.800 | 34 | 61.69 | 384.9 | 227.9 | 25.67 | 23747.3 |  |
| 7 | 1.562 | 1.000 | 47 | 85.28 | 364.4 | 182.3 | 37.67 | 31076.1 |  |
| 8 | 0.640 | 1.000 | 43 | 78.02 | 427.6 | 222.1 | 27.91 | 33360.2 |  |
| 9 | 1.000 | 1.562 | 68 | 123.38 | 357.4 | 141.8 | 46.86 | 44097.8 |  |
| 10 | 1.000 | 0.640 | 30 | 54.43 | 472.9 | 284.9 | 24.66 | 25742.3 |  |

Choice: N factor 1.000, P factor 1.000.
