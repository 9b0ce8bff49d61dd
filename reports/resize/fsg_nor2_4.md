# fsg_nor2_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.946 | 0.757 | 10 | 18.14 | 484.7 | 364.6 | 11.68 | 12.09 | 8795.0 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 420.0 | 277.8 | 11.97 | 11.89 | 11430.2 | energy 11.97 fJ above the start's 11.68 |
| 2 | 0.973 | 1.007 | 15 | 27.22 | 415.9 | 283.6 | 11.21 | 11.81 | 11318.8 | wider than step 0's 10 sites |
| 3 | 1.459 | 0.882 | 12 | 21.77 | 428.2 | 314.1 | 11.82 | 11.82 | 9323.8 | energy 11.82 fJ above the start's 11.68 |
| 4 | 2.682 | 0.568 | 15 | 27.22 | 622.3 | 486.1 | 12.71 | 12.43 | 16936.8 | energy 12.71 fJ above the start's 11.68 |
| 5 | 1.210 | 0.946 | 12 | 21.77 | 403.8 | 291.6 | 11.72 | 11.74 | 8791.1 | energy 11.72 fJ above the start's 11.68 |
| 6 | 0.473 | 1.135 | 15 | 27.22 | 498.4 | 349.8 | 11.80 | 12.44 | 13563.2 | energy 11.80 fJ above the start's 11.68 |

Choice: N factor 1.9459, P factor 0.7569.
