# fsg_a32oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 11 | 19.96 | 554.6 | 393.5 | 5.20 | 3.28 | 11069.2 |  |
| 1 | 0.914 | 1.066 | 7 | 12.70 | 536.5 | 428.3 | 4.61 | 3.21 | 6814.3 | chosen |
| 2 | 1.828 | 0.362 | 12 | 21.77 | 1421.8 | 1074.5 | 5.69 | 4.42 | 30956.6 | energy 5.69 fJ above the start's 5.20 |

Choice: N factor 0.9139, P factor 1.0664.
