# fsg_o33ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 17 | 30.84 | 659.4 | 446.5 | 7.46 | 3.22 | 20340.3 |  |
| 1 | 1.559 | 0.808 | 9 | 16.33 | 751.2 | 546.8 | 6.87 | 3.17 | 12266.8 | chosen |
| 2 | 3.118 | 0.274 | 15 | 27.22 | 2179.2 | 1611.8 | 7.82 | 3.44 | 59309.4 | energy 7.82 fJ above the start's 7.46 |

Choice: N factor 1.5589, P factor 0.8085.
