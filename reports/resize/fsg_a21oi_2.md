# fsg_a21oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 8 | 14.52 | 494.0 | 364.6 | 6.42 | 6.18 | 7170.0 | chosen |
| 1 | 1.000 | 1.000 | 11 | 19.96 | 466.8 | 336.1 | 6.77 | 6.23 | 9316.4 | energy 6.77 fJ above the start's 6.42 |
| 2 | 0.586 | 1.213 | 11 | 19.96 | 683.0 | 567.2 | 6.47 | 5.92 | 13631.8 | energy 6.47 fJ above the start's 6.42 |
| 3 | 1.758 | 0.610 | 10 | 18.14 | 701.7 | 544.4 | 6.83 | 6.56 | 12730.8 | energy 6.83 fJ above the start's 6.42 |
| 4 | 0.285 | 1.367 | 11 | 19.96 | 843.5 | 699.6 | 6.79 | 6.23 | 16834.8 | energy 6.79 fJ above the start's 6.42 |

Choice: N factor 1.1719, P factor 0.9117.
