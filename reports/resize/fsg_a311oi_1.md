# fsg_a311oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 12 | 21.77 | 669.7 | 502.0 | 4.61 | 3.51 | 14581.3 |  |
| 1 | 1.172 | 0.912 | 7 | 12.70 | 721.0 | 546.8 | 4.14 | 3.30 | 9157.4 | chosen |
| 2 | 2.344 | 0.309 | 10 | 18.14 | 2035.8 | 1611.8 | 4.24 | 3.86 | 36936.6 | input capacitance 3.86 fF outside 2.68..3.63 |

Choice: N factor 1.1719, P factor 0.9117.
