# fsg_nand3_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 411.8 | 281.1 | 8.60 | 6.81 | 11207.4 |  |
| 1 | 0.656 | 1.531 | 8 | 14.52 | 508.6 | 425.4 | 8.00 | 6.50 | 7382.3 | chosen |
| 2 | 0.984 | 1.025 | 11 | 19.96 | 402.2 | 283.6 | 8.45 | 6.48 | 8026.8 |  |
| 3 | 1.312 | 0.519 | 15 | 27.22 | 718.2 | 537.3 | 9.65 | 7.02 | 19545.3 | energy 9.65 fJ above the start's 8.60 |
| 4 | 1.640 | 0.014 | 18 | 32.66 | 1352.9 | 1074.5 | 10.04 | 7.69 | 44184.3 | energy 10.04 fJ above the start's 8.60 |
| 5 | 1.152 | 0.765 | 15 | 27.22 | 518.6 | 364.6 | 9.78 | 6.86 | 14115.5 | energy 9.78 fJ above the start's 8.60 |
| 6 | 0.160 | 2.296 | 11 | 19.96 | 1907.5 | 1749.0 | 7.45 | 5.77 | 38071.4 |  |

Choice: N factor 0.6558, P factor 1.5307.
