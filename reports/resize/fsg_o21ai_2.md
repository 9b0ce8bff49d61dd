# fsg_o21ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 8 | 14.52 | 496.0 | 364.6 | 7.83 | 5.94 | 7199.9 | chosen |
| 1 | 1.000 | 1.000 | 10 | 18.14 | 460.6 | 336.1 | 7.73 | 6.00 | 8356.6 | wider than step 0's 8 sites |
| 2 | 0.586 | 1.213 | 10 | 18.14 | 683.3 | 567.2 | 7.22 | 5.85 | 12397.3 | wider than step 0's 8 sites |
| 3 | 1.758 | 0.610 | 11 | 19.96 | 700.0 | 544.4 | 9.20 | 6.20 | 13970.1 | energy 9.20 fJ above the start's 7.83 |
| 4 | 0.285 | 1.367 | 10 | 18.14 | 841.2 | 699.6 | 7.35 | 6.19 | 15262.2 | wider than step 0's 8 sites |

Choice: N factor 1.1719, P factor 0.9117.
