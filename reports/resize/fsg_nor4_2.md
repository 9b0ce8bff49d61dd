# fsg_nor4_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.668 | 0.713 | 11 | 19.96 | 934.1 | 729.1 | 10.84 | 6.09 | 18642.4 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 683.4 | 523.5 | 10.47 | 5.94 | 18599.0 | wider than step 0's 11 sites |
| 2 | 1.834 | 0.949 | 15 | 27.22 | 712.3 | 549.9 | 10.20 | 5.95 | 19384.6 | wider than step 0's 11 sites |
| 3 | 0.892 | 1.070 | 15 | 27.22 | 643.6 | 486.1 | 11.00 | 6.29 | 17515.4 | energy 11.00 fJ above the start's 10.84 |

Choice: N factor 3.6679, P factor 0.7134.
