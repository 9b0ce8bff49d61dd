# fsg_a222oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 640.6 | 446.5 | 13.60 | 6.12 | 24408.1 | chosen |
| 1 | 0.779 | 1.076 | 21 | 38.10 | 759.3 | 567.2 | 13.25 | 5.97 | 28931.9 |  |
| 2 | 1.559 | 0.808 | 17 | 30.84 | 776.8 | 546.8 | 13.73 | 6.21 | 23960.3 | energy 13.73 fJ above the start's 13.60 |
| 3 | 2.338 | 0.541 | 21 | 38.10 | 1143.8 | 816.6 | 14.86 | 6.59 | 43581.5 | energy 14.86 fJ above the start's 13.60 |
| 4 | 0.379 | 1.213 | 21 | 38.10 | 1557.3 | 1166.0 | 13.17 | 5.99 | 59335.7 |  |

Choice: N factor 1.0000, P factor 1.0000.
