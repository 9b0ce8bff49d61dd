# fsg_a222oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 636.7 | 446.5 | 7.22 | 3.22 | 18483.8 |  |
| 1 | 1.559 | 0.808 | 9 | 16.33 | 766.1 | 546.8 | 6.81 | 3.22 | 12509.9 | chosen |
| 2 | 3.118 | 0.274 | - | - | - | - | - | - | - | does not lay out: LAY-0001: fsg_a222oi_1: no placement routes, nor one a pitch wider; unrouted nets: B1, B2, C1, C2, Y, net1, net2, net3, net4, net5 |

Choice: N factor 1.5589, P factor 0.8085.
