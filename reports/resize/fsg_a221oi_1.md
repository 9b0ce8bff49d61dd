# fsg_a221oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 12 | 21.77 | 615.0 | 446.5 | 5.48 | 3.50 | 13390.8 |  |
| 1 | 1.559 | 0.808 | 8 | 14.52 | 736.3 | 546.8 | 5.11 | 3.21 | 10687.5 | chosen |
| 2 | 3.118 | 0.274 | 12 | 21.77 | 2091.8 | 1611.8 | 6.01 | 3.55 | 45545.0 | energy 6.01 fJ above the start's 5.48 |

Choice: N factor 1.5589, P factor 0.8085.
