# fsg_o22ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 11 | 19.96 | 508.0 | 364.6 | 9.75 | 6.15 | 10139.6 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 473.5 | 336.1 | 9.78 | 6.23 | 12887.7 | energy 9.78 fJ above the start's 9.75 |
| 2 | 0.586 | 1.213 | 15 | 27.22 | 721.8 | 567.2 | 9.73 | 6.04 | 19645.4 | wider than step 0's 11 sites |
| 3 | 1.758 | 0.610 | 15 | 27.22 | 736.2 | 544.4 | 10.68 | 6.55 | 20036.9 | energy 10.68 fJ above the start's 9.75 |
| 4 | 0.285 | 1.367 | 15 | 27.22 | 893.1 | 699.6 | 10.12 | 6.34 | 24307.9 | energy 10.12 fJ above the start's 9.75 |

Choice: N factor 1.1719, P factor 0.9117.
