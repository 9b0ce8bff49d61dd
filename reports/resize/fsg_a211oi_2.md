# fsg_a211oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.559 | 0.808 | 11 | 19.96 | 715.4 | 546.8 | 8.02 | 6.20 | 14277.7 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 599.5 | 446.5 | 8.44 | 6.20 | 16316.6 | energy 8.44 fJ above the start's 8.02 |
| 2 | 0.779 | 1.076 | 15 | 27.22 | 707.2 | 567.2 | 8.25 | 5.95 | 19246.5 | energy 8.25 fJ above the start's 8.02 |
| 3 | 2.338 | 0.541 | 12 | 21.77 | 1030.1 | 816.6 | 8.01 | 6.56 | 22427.1 | wider than step 0's 11 sites |
| 4 | 0.379 | 1.213 | 15 | 27.22 | 877.9 | 699.6 | 8.76 | 6.25 | 23892.3 | energy 8.76 fJ above the start's 8.02 |

Choice: N factor 1.5589, P factor 0.8085.
