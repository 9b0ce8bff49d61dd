# fsg_o311ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 11 | 19.96 | 671.8 | 504.1 | 6.49 | 3.15 | 13407.4 |  |
| 1 | 1.172 | 0.912 | 7 | 12.70 | 704.0 | 546.8 | 5.77 | 3.06 | 8941.9 | chosen |
| 2 | 2.344 | 0.309 | 12 | 21.77 | 1920.7 | 1611.8 | 8.73 | 3.66 | 41818.8 | energy 8.73 fJ above the start's 6.49 |

Choice: N factor 1.1719, P factor 0.9117.
