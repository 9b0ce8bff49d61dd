# fsg_o31ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 601.6 | 446.5 | 5.26 | 3.15 | 10915.2 |  |
| 1 | 1.559 | 0.808 | 6 | 10.89 | 696.2 | 546.8 | 4.98 | 3.10 | 7578.7 | chosen |
| 2 | 3.118 | 0.274 | 10 | 18.14 | 1907.4 | 1611.8 | 7.50 | 3.48 | 34607.5 | energy 7.50 fJ above the start's 5.26 |

Choice: N factor 1.5589, P factor 0.8085.
