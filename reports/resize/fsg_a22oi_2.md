# fsg_a22oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 474.9 | 334.0 | 10.36 | 6.27 | 12925.1 |  |
| 1 | 0.586 | 1.213 | 15 | 27.22 | 709.7 | 567.2 | 9.50 | 5.92 | 19314.3 |  |
| 2 | 1.172 | 0.912 | 11 | 19.96 | 516.1 | 364.6 | 9.94 | 6.20 | 10299.9 | chosen |
| 3 | 1.758 | 0.610 | 15 | 27.22 | 739.0 | 544.4 | 10.54 | 6.58 | 20112.4 | energy 10.54 fJ above the start's 10.36 |
| 4 | 0.285 | 1.367 | 15 | 27.22 | 1431.2 | 1166.0 | 9.23 | 5.83 | 38951.3 |  |

Choice: N factor 1.1719, P factor 0.9117.
