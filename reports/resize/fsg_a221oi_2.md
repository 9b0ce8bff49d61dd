# fsg_a221oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 18 | 32.66 | 618.1 | 446.5 | 10.00 | 6.19 | 20186.1 |  |
| 1 | 0.779 | 1.076 | 18 | 32.66 | 739.4 | 567.2 | 9.61 | 6.01 | 24148.7 |  |
| 2 | 1.559 | 0.808 | 13 | 23.59 | 744.8 | 546.8 | 10.00 | 6.20 | 17566.7 | chosen |
| 3 | 2.338 | 0.541 | 17 | 30.84 | 1087.5 | 816.6 | 10.45 | 6.51 | 33544.6 | energy 10.45 fJ above the start's 10.00 |
| 4 | 0.379 | 1.213 | 18 | 32.66 | 1487.6 | 1166.0 | 9.49 | 5.94 | 48585.1 |  |

Choice: N factor 1.5589, P factor 0.8085.
