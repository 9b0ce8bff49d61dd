# fsg_o33ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 652.1 | 446.5 | 13.07 | 6.24 | 24845.8 | chosen |
| 1 | 0.779 | 1.076 | 21 | 38.10 | 777.5 | 567.2 | 12.63 | 6.03 | 29626.4 |  |
| 2 | 1.559 | 0.808 | 17 | 30.84 | 759.7 | 546.8 | 13.52 | 6.14 | 23432.8 | energy 13.52 fJ above the start's 13.07 |
| 3 | 2.338 | 0.541 | 21 | 38.10 | 1130.9 | 816.6 | 14.71 | 6.43 | 43091.9 | energy 14.71 fJ above the start's 13.07 |
| 4 | 0.379 | 1.213 | 21 | 38.10 | 1577.4 | 1166.0 | 12.79 | 5.99 | 60101.2 |  |

Choice: N factor 1.0000, P factor 1.0000.
