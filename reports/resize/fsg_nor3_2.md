# fsg_nor3_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.751 | 0.713 | 8 | 14.52 | 698.3 | 546.8 | 8.14 | 6.49 | 10135.6 | chosen |
| 1 | 1.000 | 1.000 | 11 | 19.96 | 519.7 | 392.6 | 8.15 | 5.94 | 10372.8 | energy 8.15 fJ above the start's 8.14 |
| 2 | 1.375 | 0.949 | 11 | 19.96 | 541.5 | 412.4 | 8.06 | 5.95 | 10807.9 | wider than step 0's 8 sites |
| 3 | 0.669 | 1.070 | 11 | 19.96 | 518.4 | 364.6 | 8.58 | 6.28 | 10346.3 | energy 8.58 fJ above the start's 8.14 |

Choice: N factor 2.7509, P factor 0.7134.
