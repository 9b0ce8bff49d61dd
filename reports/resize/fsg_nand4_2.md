# fsg_nand4_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.591 | 1.840 | 11 | 19.96 | 664.0 | 567.2 | 10.61 | 6.10 | 13252.1 | chosen |
| 1 | 1.000 | 1.000 | 19 | 34.47 | 496.0 | 337.5 | 11.66 | 7.23 | 17098.5 | energy 11.66 fJ above the start's 10.61 |
| 2 | 0.887 | 1.232 | 15 | 27.22 | 468.6 | 378.2 | 10.65 | 6.53 | 12754.7 | energy 10.65 fJ above the start's 10.61 |
| 3 | 1.183 | 0.624 | 19 | 34.47 | 741.4 | 537.3 | 11.38 | 7.06 | 25558.5 | energy 11.38 fJ above the start's 10.61 |
| 4 | 1.478 | 0.016 | 23 | 41.73 | 777.7 | 537.3 | 15.25 | 8.16 | 32454.7 | energy 15.25 fJ above the start's 10.61 |
| 5 | 1.039 | 0.920 | 20 | 36.29 | 533.3 | 364.6 | 11.38 | 6.61 | 19352.5 | energy 11.38 fJ above the start's 10.61 |
| 6 | 0.144 | 2.760 | 15 | 27.22 | 1531.6 | 1399.2 | 10.09 | 6.14 | 41685.1 | wider than step 0's 11 sites |

Choice: N factor 0.5913, P factor 1.8402.
