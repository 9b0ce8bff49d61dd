# fsg_o22ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 468.6 | 334.7 | 5.49 | 3.74 | 8501.9 | input capacitance 3.74 fF outside 2.68..3.63 |
| 1 | 1.172 | 0.912 | 6 | 10.89 | 504.9 | 364.6 | 4.76 | 3.18 | 5496.3 | chosen |
| 2 | 2.344 | 0.309 | 10 | 18.14 | 1383.5 | 1074.5 | 5.86 | 3.50 | 25102.2 | energy 5.86 fJ above the start's 5.49 |

Choice: N factor 1.1719, P factor 0.9117.
