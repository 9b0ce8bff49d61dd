# fsg_o22ai_2: resize loop

Each row is one candidate, rebuilt, laid out, extracted (klayout-pex) and measured at tt; `kept` marks each new best (the last is the choice). Objective: the slowest arc's delay times the area, with the internal energy no higher than the best so far and the delay no higher than step 0's (the drive strength the name promises). The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | delay x area | kept |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 20 | 36.29 | 305.3 | 182.3 | 18.27 | 11077.9 | yes |
| 1 | 1.250 | 1.000 | 24 | 43.55 | 314.7 | 182.3 | 20.55 | 13704.3 |  |
| 2 | 0.800 | 1.000 | 20 | 36.29 | 303.2 | 182.3 | 16.71 | 11002.3 | yes |
| 3 | 1.000 | 1.250 | 24 | 43.55 | 263.8 | 145.8 | 20.68 | 11485.6 |  |
| 4 | 1.000 | 0.800 | 20 | 36.29 | 360.0 | 228.1 | 16.48 | 13065.5 |  |
| 5 | 1.250 | 1.250 | 24 | 43.55 | 265.5 | 145.8 | 21.98 | 11559.3 |  |
| 6 | 0.800 | 0.800 | 20 | 36.29 | 351.6 | 228.1 | 14.95 | 12757.9 |  |
| 7 | 1.562 | 1.000 | 32 | 58.06 | 326.0 | 182.3 | 23.38 | 18928.8 |  |
| 8 | 0.640 | 1.000 | 20 | 36.29 | 354.9 | 222.1 | 15.59 | 12877.7 |  |
| 9 | 1.000 | 1.562 | 32 | 58.06 | 272.5 | 141.8 | 24.37 | 15819.2 |  |
| 10 | 1.000 | 0.640 | 19 | 34.47 | 429.9 | 285.0 | 15.08 | 14821.0 |  |
| 11 | 0.800 | 1.250 | 24 | 43.55 | 314.8 | 177.9 | 19.22 | 13706.0 |  |
| 12 | 0.640 | 0.800 | 20 | 36.29 | 345.8 | 228.1 | 13.79 | 12549.8 |  |
| 13 | 0.512 | 1.000 | 20 | 36.29 | 425.9 | 277.1 | 14.64 | 15455.9 |  |
| 14 | 0.800 | 1.562 | 32 | 58.06 | 324.5 | 177.9 | 23.05 | 18841.0 |  |
| 15 | 0.800 | 0.640 | 19 | 34.47 | 420.0 | 285.0 | 13.61 | 14477.7 |  |

Choice: N factor 0.800, P factor 1.000.
