# fsg_o31ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.559 | 0.808 | 10 | 18.14 | 710.1 | 546.8 | 10.19 | 6.03 | 12884.3 | chosen |
| 1 | 1.000 | 1.000 | 13 | 23.59 | 598.2 | 446.5 | 9.24 | 6.07 | 14109.4 | wider than step 0's 10 sites |
| 2 | 0.779 | 1.076 | 12 | 21.77 | 708.1 | 567.2 | 8.70 | 5.90 | 15417.9 | wider than step 0's 10 sites |
| 3 | 2.338 | 0.541 | 15 | 27.22 | 1019.9 | 816.6 | 12.44 | 6.21 | 27758.9 | energy 12.44 fJ above the start's 10.19 |
| 4 | 0.379 | 1.213 | 12 | 21.77 | 876.8 | 699.6 | 9.15 | 6.29 | 19090.0 | wider than step 0's 10 sites |

Choice: N factor 1.5589, P factor 0.8085.
