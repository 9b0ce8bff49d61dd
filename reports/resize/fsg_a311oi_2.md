# fsg_a311oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 13 | 23.59 | 733.7 | 546.8 | 8.18 | 6.31 | 17306.9 | chosen |
| 1 | 1.000 | 1.000 | 18 | 32.66 | 674.9 | 504.1 | 8.56 | 6.24 | 22042.2 | energy 8.56 fJ above the start's 8.18 |
| 2 | 0.586 | 1.213 | 18 | 32.66 | 1003.6 | 850.9 | 8.36 | 5.96 | 32777.3 | energy 8.36 fJ above the start's 8.18 |
| 3 | 1.758 | 0.610 | 16 | 29.03 | 1066.4 | 816.6 | 7.92 | 6.57 | 30959.4 | wider than step 0's 13 sites |
| 4 | 0.285 | 1.367 | 18 | 32.66 | 1259.6 | 1049.4 | 8.80 | 6.24 | 41136.5 | energy 8.80 fJ above the start's 8.18 |

Choice: N factor 1.1719, P factor 0.9117.
