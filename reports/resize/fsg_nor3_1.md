# fsg_nor3_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 8 | 14.52 | 520.3 | 392.6 | 4.63 | 3.52 | 7551.6 |  |
| 1 | 2.751 | 0.713 | 5 | 9.07 | 690.9 | 546.8 | 4.09 | 3.14 | 6267.7 | chosen |
| 2 | 5.502 | 0.242 | 8 | 14.52 | 1883.5 | 1611.8 | 4.65 | 3.49 | 27339.7 | energy 4.65 fJ above the start's 4.63 |

Choice: N factor 2.7509, P factor 0.7134.
