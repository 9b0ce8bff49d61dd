# fsg_o32ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 32 | 58.06 | 320.8 | 182.3 | 27.58 | 18625.7 | yes |
| 1 | 1.250 | 1.000 | 32 | 58.06 | 331.4 | 182.3 | 29.51 | 19241.0 |  |
| 2 | 0.800 | 1.000 | 32 | 58.06 | 337.2 | 182.3 | 25.28 | 19575.3 |  |
| 3 | 1.000 | 1.250 | 40 | 72.58 | 297.6 | 145.8 | 32.20 | 21595.1 |  |
| 4 | 1.000 | 0.800 | 27 | 48.99 | 379.4 | 228.1 | 24.00 | 18587.8 |  |
| 5 | 1.250 | 1.250 | 40 | 72.58 | 281.4 | 145.8 | 33.31 | 20422.6 |  |
| 6 | 0.800 | 0.800 | 27 | 48.99 | 369.2 | 228.1 | 21.79 | 18089.0 |  |
| 7 | 1.562 | 1.000 | 40 | 72.58 | 346.5 | 182.3 | 33.04 | 25149.5 |  |
| 8 | 0.640 | 1.000 | 32 | 58.06 | 393.8 | 222.1 | 22.55 | 22864.7 |  |
| 9 | 1.000 | 1.562 | 50 | 90.72 | 317.6 | 141.8 | 37.59 | 28817.2 |  |
| 10 | 1.000 | 0.640 | 24 | 43.55 | 453.7 | 285.0 | 21.48 | 19755.2 |  |

Choice: N factor 1.000, P factor 1.000.
