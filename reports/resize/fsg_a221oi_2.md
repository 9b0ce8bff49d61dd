# fsg_a221oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.559 | 0.808 | 13 | 23.59 | 744.8 | 546.8 | 10.01 | 6.19 | 17568.0 | chosen |
| 1 | 1.000 | 1.000 | 18 | 32.66 | 618.6 | 446.5 | 10.12 | 6.19 | 20202.4 | energy 10.12 fJ above the start's 10.01 |
| 2 | 0.779 | 1.076 | 18 | 32.66 | 731.4 | 567.2 | 9.79 | 6.01 | 23887.7 | wider than step 0's 13 sites |
| 3 | 2.338 | 0.541 | 17 | 30.84 | 1088.2 | 816.6 | 10.47 | 6.51 | 33564.1 | energy 10.47 fJ above the start's 10.01 |
| 4 | 0.379 | 1.213 | 18 | 32.66 | 912.0 | 699.6 | 10.23 | 6.38 | 29785.8 | energy 10.23 fJ above the start's 10.01 |

Choice: N factor 1.5589, P factor 0.8085.
