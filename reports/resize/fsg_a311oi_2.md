# fsg_a311oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 18 | 32.66 | 678.4 | 501.0 | 8.30 | 6.26 | 22154.7 |  |
| 1 | 0.586 | 1.213 | 18 | 32.66 | 1000.7 | 850.9 | 7.91 | 5.96 | 32681.4 |  |
| 2 | 1.172 | 0.912 | 13 | 23.59 | 732.8 | 546.8 | 8.01 | 6.31 | 17283.8 | chosen |
| 3 | 1.758 | 0.610 | 16 | 29.03 | 1066.0 | 816.6 | 7.91 | 6.57 | 30945.5 |  |
| 4 | 0.285 | 1.367 | 18 | 32.66 | 2078.9 | 1749.0 | 7.95 | 5.85 | 67894.6 |  |

Choice: N factor 1.1719, P factor 0.9117.
