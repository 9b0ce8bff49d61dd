# fsg_a33oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 17 | 30.84 | 589.6 | 393.5 | 7.69 | 3.29 | 18185.0 |  |
| 1 | 0.914 | 1.066 | 8 | 14.52 | 546.6 | 425.4 | 6.40 | 3.21 | 7933.8 | chosen |
| 2 | 1.828 | 0.362 | 17 | 30.84 | 1551.9 | 1074.5 | 8.56 | 3.60 | 47867.1 | energy 8.56 fJ above the start's 7.69 |

Choice: N factor 0.9139, P factor 1.0664.
