# fsg_a22oi_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 37 | 67.13 | 316.4 | 182.3 | 35.90 | 21240.1 | yes |
| 1 | 1.250 | 1.000 | 46 | 83.46 | 327.1 | 182.3 | 40.68 | 27297.9 |  |
| 2 | 0.800 | 1.000 | 36 | 65.32 | 306.8 | 182.3 | 32.88 | 20038.2 | yes |
| 3 | 1.000 | 1.250 | 45 | 81.65 | 270.6 | 145.8 | 40.76 | 22094.8 |  |
| 4 | 1.000 | 0.800 | 37 | 67.13 | 377.6 | 227.6 | 32.21 | 25348.9 |  |
| 5 | 1.250 | 1.250 | 46 | 83.46 | 279.7 | 145.8 | 44.32 | 23342.1 |  |
| 6 | 0.800 | 0.800 | 32 | 58.06 | 359.6 | 227.6 | 28.86 | 20878.9 |  |
| 7 | 1.562 | 1.000 | 58 | 105.24 | 339.2 | 182.3 | 46.60 | 35693.1 |  |
| 8 | 0.640 | 1.000 | 36 | 65.32 | 348.4 | 222.1 | 31.14 | 22758.0 |  |
| 9 | 1.000 | 1.562 | 58 | 105.24 | 268.7 | 141.8 | 47.47 | 28276.2 |  |
| 10 | 1.000 | 0.640 | 37 | 67.13 | 442.5 | 285.0 | 30.06 | 29705.3 |  |
| 11 | 0.800 | 1.250 | 45 | 81.65 | 302.5 | 177.7 | 37.56 | 24700.2 |  |
| 12 | 0.640 | 0.800 | 32 | 58.06 | 354.4 | 227.6 | 26.93 | 20575.8 |  |
| 13 | 0.512 | 1.000 | 36 | 65.32 | 413.9 | 277.5 | 28.52 | 27037.7 |  |
| 14 | 0.800 | 1.562 | 58 | 105.24 | 316.2 | 177.7 | 44.02 | 33279.8 |  |
| 15 | 0.800 | 0.640 | 32 | 58.06 | 428.7 | 285.0 | 26.55 | 24892.0 |  |

Choice: N factor 0.800, P factor 1.000.
