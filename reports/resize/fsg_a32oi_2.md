# fsg_a32oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 555.0 | 392.3 | 10.27 | 6.37 | 16110.7 |  |
| 1 | 0.914 | 1.066 | 15 | 27.22 | 546.8 | 428.3 | 10.12 | 6.20 | 14881.2 | chosen |
| 2 | 1.371 | 0.714 | 16 | 29.03 | 754.8 | 544.4 | 10.78 | 6.64 | 21913.6 | energy 10.78 fJ above the start's 10.27 |
| 3 | 1.828 | 0.362 | 21 | 38.10 | 1451.2 | 1074.5 | 11.36 | 7.77 | 55294.6 | energy 11.36 fJ above the start's 10.27 |
| 4 | 1.605 | 0.533 | 21 | 38.10 | 1006.9 | 729.1 | 11.23 | 7.72 | 38364.9 | energy 11.23 fJ above the start's 10.27 |
| 5 | 0.222 | 1.600 | 18 | 32.66 | 2087.7 | 1749.0 | 9.22 | 5.82 | 68182.3 |  |

Choice: N factor 0.9139, P factor 1.0664.
