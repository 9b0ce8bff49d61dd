# fsg_a31oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 540.7 | 393.5 | 3.88 | 3.28 | 9811.2 |  |
| 1 | 0.914 | 1.066 | 6 | 10.89 | 516.2 | 425.4 | 3.39 | 3.21 | 5619.3 | chosen |
| 2 | 1.828 | 0.362 | 10 | 18.14 | 1371.3 | 1074.5 | 4.15 | 3.55 | 24880.3 | energy 4.15 fJ above the start's 3.88 |

Choice: N factor 0.9139, P factor 1.0664.
