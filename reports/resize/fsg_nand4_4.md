# fsg_nand4_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 32 | 58.06 | 496.1 | 336.1 | 21.67 | 13.15 | 28801.7 |  |
| 1 | 0.591 | 1.840 | 20 | 36.29 | 665.3 | 567.2 | 20.08 | 12.05 | 24143.0 |  |
| 2 | 0.739 | 1.536 | 23 | 41.73 | 549.8 | 453.8 | 21.11 | 12.51 | 22942.6 | chosen |
| 3 | 0.887 | 1.232 | 28 | 50.80 | 472.3 | 378.2 | 20.98 | 12.79 | 23993.1 |  |
| 4 | 1.035 | 0.928 | 32 | 58.06 | 528.8 | 362.9 | 21.74 | 13.21 | 30701.4 | energy 21.74 fJ above the start's 21.67 |
| 5 | 1.183 | 0.624 | 37 | 67.13 | 758.7 | 537.2 | 26.48 | 13.53 | 50936.7 | energy 26.48 fJ above the start's 21.67 |
| 6 | 1.039 | 0.920 | 37 | 67.13 | 547.7 | 364.6 | 27.66 | 13.24 | 36768.6 | energy 27.66 fJ above the start's 21.67 |
| 7 | 0.815 | 1.380 | 28 | 50.80 | 510.3 | 411.5 | 20.87 | 12.61 | 25924.1 |  |

Choice: N factor 0.7392, P factor 1.5362.
