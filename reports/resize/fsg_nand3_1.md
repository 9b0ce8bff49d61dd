# fsg_nand3_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 8 | 14.52 | 415.2 | 281.1 | 4.82 | 3.72 | 6026.0 | input capacitance 3.72 fF outside 2.68..3.63 |
| 1 | 0.656 | 1.531 | 5 | 9.07 | 503.8 | 425.4 | 4.06 | 3.16 | 4570.8 | chosen |
| 2 | 1.312 | 0.519 | 8 | 14.52 | 713.6 | 537.3 | 4.83 | 3.75 | 10358.3 | energy 4.83 fJ above the start's 4.82 |

Choice: N factor 0.6558, P factor 1.5307.
