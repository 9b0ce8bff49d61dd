# fsg_a21oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 8 | 14.52 | 466.1 | 334.7 | 3.36 | 3.25 | 6765.9 |  |
| 1 | 1.172 | 0.912 | 5 | 9.07 | 490.2 | 364.6 | 3.27 | 3.22 | 4446.7 | chosen |
| 2 | 2.344 | 0.309 | 7 | 12.70 | 1304.2 | 1074.5 | 4.00 | 3.57 | 16563.7 | energy 4.00 fJ above the start's 3.36 |

Choice: N factor 1.1719, P factor 0.9117.
