# fsg_nor2_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.946 | 0.757 | 6 | 10.89 | 482.3 | 364.6 | 5.95 | 6.11 | 5250.8 | chosen |
| 1 | 1.000 | 1.000 | 8 | 14.52 | 416.9 | 277.8 | 5.94 | 6.04 | 6051.4 | wider than step 0's 6 sites |
| 2 | 0.973 | 1.007 | 8 | 14.52 | 417.9 | 283.6 | 6.17 | 5.93 | 6066.2 | energy 6.17 fJ above the start's 5.95 |
| 3 | 2.919 | 0.507 | 8 | 14.52 | 681.0 | 544.4 | 6.29 | 6.45 | 9885.3 | energy 6.29 fJ above the start's 5.95 |
| 4 | 0.473 | 1.135 | 8 | 14.52 | 500.3 | 349.8 | 6.38 | 6.23 | 7262.3 | energy 6.38 fJ above the start's 5.95 |

Choice: N factor 1.9459, P factor 0.7569.
