# fsg_o311ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 13 | 23.59 | 714.2 | 546.8 | 12.03 | 6.01 | 16845.6 | chosen |
| 1 | 1.000 | 1.000 | 16 | 29.03 | 670.2 | 504.1 | 11.51 | 6.02 | 19456.3 | wider than step 0's 13 sites |
| 2 | 0.586 | 1.213 | 13 | 23.59 | 994.7 | 850.9 | 9.49 | 5.85 | 23461.7 | not faster than step 0's 714.2 ps, nor as fast with less energy |
| 3 | 1.758 | 0.610 | 18 | 32.66 | 1027.9 | 816.6 | 14.63 | 6.15 | 33569.6 | energy 14.63 fJ above the start's 12.03 |
| 4 | 0.285 | 1.367 | 13 | 23.59 | 1238.7 | 1049.4 | 9.89 | 6.29 | 29218.1 | not faster than step 0's 714.2 ps, nor as fast with less energy |

Choice: N factor 1.1719, P factor 0.9117.
