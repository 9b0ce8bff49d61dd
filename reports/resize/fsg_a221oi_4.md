# fsg_a221oi_4: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 67 | 121.56 | 342.6 | 182.3 | 48.61 | 41650.9 | yes |
| 1 | 1.250 | 1.000 | 67 | 121.56 | 348.6 | 182.3 | 49.89 | 42378.6 |  |
| 2 | 0.800 | 1.000 | 67 | 121.56 | 331.0 | 182.3 | 44.74 | 40239.5 | yes |
| 3 | 1.000 | 1.250 | 82 | 148.78 | 298.9 | 145.8 | 57.12 | 44465.7 |  |
| 4 | 1.000 | 0.800 | 57 | 103.42 | 396.3 | 227.9 | 42.12 | 40988.1 |  |
| 5 | 1.250 | 1.250 | 82 | 148.78 | 309.8 | 145.8 | 57.72 | 46091.7 |  |
| 6 | 0.800 | 0.800 | 57 | 103.42 | 384.6 | 227.9 | 38.52 | 39777.4 |  |
| 7 | 1.562 | 1.000 | 70 | 127.01 | 359.0 | 182.3 | 54.23 | 45591.7 |  |
| 8 | 0.640 | 1.000 | 67 | 121.56 | 389.5 | 222.1 | 41.35 | 47344.1 |  |
| 9 | 1.000 | 1.562 | 103 | 186.88 | 313.8 | 141.8 | 68.27 | 58641.0 |  |
| 10 | 1.000 | 0.640 | 46 | 83.46 | 462.9 | 284.9 | 35.66 | 38632.7 |  |
| 11 | 0.800 | 1.250 | 82 | 148.78 | 348.8 | 177.9 | 52.26 | 51888.0 |  |
| 12 | 0.640 | 0.800 | 57 | 103.42 | 378.8 | 227.9 | 35.14 | 39180.8 |  |
| 13 | 0.512 | 1.000 | 67 | 121.56 | 467.5 | 277.5 | 38.59 | 56829.1 |  |
| 14 | 0.800 | 1.562 | 103 | 186.88 | 368.6 | 177.9 | 61.67 | 68888.1 |  |
| 15 | 0.800 | 0.640 | 46 | 83.46 | 450.8 | 284.9 | 33.52 | 37628.9 |  |

Choice: N factor 0.800, P factor 1.000.
