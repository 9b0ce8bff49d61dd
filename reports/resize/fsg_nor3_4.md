# fsg_nor3_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.751 | 0.713 | 15 | 27.22 | 701.6 | 546.8 | 16.10 | 12.15 | 19093.7 | chosen |
| 1 | 1.000 | 1.000 | 21 | 38.10 | 520.0 | 392.6 | 15.42 | 12.43 | 19812.0 | wider than step 0's 15 sites |
| 2 | 0.688 | 1.067 | 21 | 38.10 | 522.5 | 367.9 | 16.16 | 13.02 | 19907.5 | energy 16.16 fJ above the start's 16.10 |
| 3 | 1.375 | 0.949 | 21 | 38.10 | 542.5 | 412.4 | 15.51 | 12.37 | 20670.3 | wider than step 0's 15 sites |
| 4 | 2.063 | 0.831 | 18 | 32.66 | 613.4 | 471.1 | 16.26 | 11.88 | 20033.3 | energy 16.26 fJ above the start's 16.10 |
| 5 | 3.792 | 0.535 | 21 | 38.10 | 919.3 | 729.1 | 17.69 | 12.52 | 35028.4 | energy 17.69 fJ above the start's 16.10 |
| 6 | 1.710 | 0.892 | 18 | 32.66 | 574.1 | 437.5 | 15.84 | 11.83 | 18749.0 | wider than step 0's 15 sites |
| 7 | 0.669 | 1.070 | 21 | 38.10 | 522.9 | 364.6 | 16.26 | 13.10 | 19924.2 | energy 16.26 fJ above the start's 16.10 |

Choice: N factor 2.7509, P factor 0.7134.
