# fsg_a22oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 10 | 18.14 | 510.4 | 364.6 | 9.70 | 6.75 | 9260.1 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 477.4 | 336.1 | 10.34 | 6.24 | 12992.6 | energy 10.34 fJ above the start's 9.70 |
| 2 | 0.586 | 1.213 | 15 | 27.22 | 709.8 | 567.2 | 9.51 | 5.91 | 19317.6 | wider than step 0's 10 sites |
| 3 | 1.758 | 0.610 | 15 | 27.22 | 739.0 | 544.4 | 10.55 | 6.57 | 20113.8 | energy 10.55 fJ above the start's 9.70 |
| 4 | 0.285 | 1.367 | 15 | 27.22 | 880.9 | 699.6 | 9.93 | 6.22 | 23975.8 | energy 9.93 fJ above the start's 9.70 |

Choice: N factor 1.1719, P factor 0.9117.
