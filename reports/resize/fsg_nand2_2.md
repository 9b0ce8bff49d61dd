# fsg_nand2_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.785 | 1.221 | 6 | 10.89 | 374.4 | 283.6 | 5.88 | 6.13 | 4076.1 | chosen |
| 1 | 1.000 | 1.000 | 8 | 14.52 | 336.6 | 223.9 | 6.06 | 6.33 | 4886.0 | energy 6.06 fJ above the start's 5.88 |
| 2 | 1.177 | 0.818 | 8 | 14.52 | 390.6 | 272.2 | 6.25 | 6.48 | 5669.0 | energy 6.25 fJ above the start's 5.88 |
| 3 | 1.570 | 0.414 | 10 | 18.14 | 689.3 | 537.3 | 7.14 | 6.80 | 12507.4 | energy 7.14 fJ above the start's 5.88 |
| 4 | 1.379 | 0.611 | 10 | 18.14 | 500.4 | 364.6 | 7.31 | 6.66 | 9079.3 | energy 7.31 fJ above the start's 5.88 |
| 5 | 0.191 | 1.832 | 8 | 14.52 | 807.4 | 699.6 | 5.94 | 6.23 | 11719.5 | energy 5.94 fJ above the start's 5.88 |

Choice: N factor 0.7849, P factor 1.2212.
