# fsg_o32ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 617.8 | 446.5 | 11.18 | 6.13 | 17935.4 | chosen |
| 1 | 0.779 | 1.076 | 16 | 29.03 | 741.4 | 567.2 | 10.89 | 6.04 | 21522.7 | not faster than step 0's 617.8 ps, nor as fast with less energy |
| 2 | 1.559 | 0.808 | 15 | 27.22 | 735.2 | 548.1 | 11.93 | 5.98 | 20007.9 | energy 11.93 fJ above the start's 11.18 |
| 3 | 2.338 | 0.541 | 18 | 32.66 | 1094.9 | 816.6 | 13.71 | 6.24 | 35760.1 | energy 13.71 fJ above the start's 11.18 |
| 4 | 0.379 | 1.213 | 16 | 29.03 | 909.6 | 699.6 | 11.37 | 6.39 | 26405.1 | energy 11.37 fJ above the start's 11.18 |

Choice: N factor 1.0000, P factor 1.0000.
