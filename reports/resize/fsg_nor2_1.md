# fsg_nor2_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 6 | 10.89 | 419.2 | 277.8 | 3.15 | 3.18 | 4563.1 |  |
| 1 | 1.946 | 0.757 | 4 | 7.26 | 479.9 | 364.6 | 3.06 | 3.13 | 3483.0 | chosen |
| 2 | 3.892 | 0.257 | 6 | 10.89 | 1245.5 | 1074.5 | 3.36 | 3.50 | 13559.1 | energy 3.36 fJ above the start's 3.15 |

Choice: N factor 1.9459, P factor 0.7569.
