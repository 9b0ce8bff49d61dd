# fsg_a33oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 585.4 | 392.3 | 14.12 | 6.32 | 22305.9 |  |
| 1 | 0.914 | 1.066 | 17 | 30.84 | 563.5 | 425.4 | 13.67 | 6.30 | 17380.1 | chosen |
| 2 | 1.371 | 0.714 | 21 | 38.10 | 795.7 | 544.4 | 14.27 | 6.52 | 30319.9 | energy 14.27 fJ above the start's 14.12 |
| 3 | 1.828 | 0.362 | 29 | 52.62 | 1546.7 | 1074.5 | 14.95 | 6.85 | 81385.2 | energy 14.95 fJ above the start's 14.12 |
| 4 | 1.605 | 0.533 | 29 | 52.62 | 1071.5 | 729.1 | 14.86 | 6.79 | 56378.7 | energy 14.86 fJ above the start's 14.12 |
| 5 | 0.222 | 1.600 | 21 | 38.10 | 2179.7 | 1749.0 | 12.71 | 5.86 | 83051.8 |  |

Choice: N factor 0.9139, P factor 1.0664.
