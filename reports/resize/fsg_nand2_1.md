# fsg_nand2_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 6 | 10.89 | 338.7 | 223.3 | 3.38 | 3.29 | 3687.3 |  |
| 1 | 0.785 | 1.221 | 4 | 7.26 | 371.4 | 283.6 | 2.95 | 3.17 | 2695.6 | chosen |
| 2 | 1.570 | 0.414 | 6 | 10.89 | 684.2 | 537.3 | 3.48 | 3.53 | 7448.2 | energy 3.48 fJ above the start's 3.38 |

Choice: N factor 0.7849, P factor 1.2212.
