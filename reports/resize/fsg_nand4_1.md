# fsg_nand4_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 496.2 | 337.4 | 5.63 | 3.81 | 9003.1 | input capacitance 3.81 fF outside 2.68..3.63 |
| 1 | 0.591 | 1.840 | 6 | 10.89 | 644.4 | 567.2 | 4.91 | 3.16 | 7015.3 | chosen |
| 2 | 1.183 | 0.624 | 10 | 18.14 | 745.4 | 537.3 | 6.09 | 4.06 | 13523.9 | energy 6.09 fJ above the start's 5.63 |

Choice: N factor 0.5913, P factor 1.8402.
