# fsg_o33ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.559 | 0.808 | 17 | 30.84 | 759.7 | 546.8 | 13.56 | 6.19 | 23432.2 | chosen |
| 1 | 1.000 | 1.000 | 21 | 38.10 | 652.2 | 446.5 | 13.08 | 6.24 | 24850.1 | wider than step 0's 17 sites |
| 2 | 0.779 | 1.076 | 21 | 38.10 | 777.7 | 567.2 | 12.64 | 6.02 | 29630.5 | wider than step 0's 17 sites |
| 3 | 2.338 | 0.541 | 21 | 38.10 | 1131.2 | 816.6 | 14.73 | 6.43 | 43102.8 | energy 14.73 fJ above the start's 13.56 |
| 4 | 0.379 | 1.213 | 21 | 38.10 | 973.2 | 699.6 | 13.11 | 6.34 | 37081.1 | wider than step 0's 17 sites |

Choice: N factor 1.5589, P factor 0.8085.
