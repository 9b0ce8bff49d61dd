# fsg_o21ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 7 | 12.70 | 460.7 | 334.7 | 4.25 | 3.58 | 5851.3 |  |
| 1 | 1.172 | 0.912 | 5 | 9.07 | 490.8 | 364.6 | 3.82 | 3.07 | 4452.9 | chosen |
| 2 | 2.344 | 0.309 | 8 | 14.52 | 1258.5 | 1074.5 | 5.40 | 3.50 | 18268.0 | energy 5.40 fJ above the start's 4.25 |

Choice: N factor 1.1719, P factor 0.9117.
