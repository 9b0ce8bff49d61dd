# fsg_o311ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 666.4 | 501.0 | 11.52 | 6.05 | 19344.8 | chosen |
| 1 | 0.586 | 1.213 | 13 | 23.59 | 994.5 | 850.9 | 9.49 | 5.85 | 23457.0 |  |
| 2 | 1.172 | 0.912 | 13 | 23.59 | 726.7 | 548.1 | 12.02 | 6.01 | 17140.5 | energy 12.02 fJ above the start's 11.52 |
| 3 | 1.758 | 0.610 | 18 | 32.66 | 1076.8 | 816.6 | 14.36 | 6.15 | 35168.1 | energy 14.36 fJ above the start's 11.52 |
| 4 | 0.285 | 1.367 | 13 | 23.59 | 2050.6 | 1749.0 | 8.88 | 5.95 | 48367.2 |  |

Choice: N factor 1.0000, P factor 1.0000.
