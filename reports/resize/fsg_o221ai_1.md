# fsg_o221ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 13 | 23.59 | 556.8 | 393.5 | 7.08 | 3.34 | 13132.9 |  |
| 1 | 0.914 | 1.066 | 8 | 14.52 | 546.8 | 425.4 | 5.98 | 3.19 | 7936.4 | chosen |
| 2 | 1.828 | 0.362 | 12 | 21.77 | 1398.6 | 1074.5 | 8.01 | 3.81 | 30451.0 | energy 8.01 fJ above the start's 7.08 |

Choice: N factor 0.9139, P factor 1.0664.
