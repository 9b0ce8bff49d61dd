# fsg_o222ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 572.4 | 392.3 | 14.45 | 6.35 | 21807.9 |  |
| 1 | 0.914 | 1.066 | 17 | 30.84 | 582.1 | 425.4 | 13.78 | 6.19 | 17954.8 | chosen |
| 2 | 1.371 | 0.714 | 21 | 38.10 | 788.2 | 544.4 | 14.93 | 6.61 | 30032.2 | energy 14.93 fJ above the start's 14.45 |
| 3 | 1.828 | 0.362 | 28 | 50.80 | 1526.1 | 1074.5 | 15.88 | 6.70 | 77532.8 | energy 15.88 fJ above the start's 14.45 |
| 4 | 1.605 | 0.533 | 28 | 50.80 | 1052.4 | 729.1 | 15.70 | 6.59 | 53463.8 | energy 15.70 fJ above the start's 14.45 |
| 5 | 0.222 | 1.600 | 21 | 38.10 | 2218.0 | 1749.0 | 12.95 | 6.06 | 84510.4 |  |

Choice: N factor 0.9139, P factor 1.0664.
