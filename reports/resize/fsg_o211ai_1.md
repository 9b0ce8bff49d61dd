# fsg_o211ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 541.5 | 393.5 | 6.13 | 3.18 | 9824.4 |  |
| 1 | 0.914 | 1.066 | 6 | 10.89 | 519.4 | 425.4 | 4.70 | 3.04 | 5654.8 | chosen |
| 2 | 1.828 | 0.362 | 10 | 18.14 | 1273.6 | 1074.5 | 7.09 | 3.81 | 23107.5 | energy 7.09 fJ above the start's 6.13 |

Choice: N factor 0.9139, P factor 1.0664.
