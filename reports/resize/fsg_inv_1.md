# fsg_inv_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 4 | 7.26 | 280.8 | 167.3 | 1.98 | 3.30 | 2037.6 | chosen |
| 1 | 1.172 | 0.912 | 3 | 5.44 | 285.9 | 182.3 | 2.07 | 3.17 | 1556.4 | energy 2.07 fJ above the start's 1.98 |
| 2 | 2.344 | 0.309 | 4 | 7.26 | 649.0 | 537.3 | 2.05 | 3.57 | 4710.1 | energy 2.05 fJ above the start's 1.98 |

Choice: N factor 1.0000, P factor 1.0000.
