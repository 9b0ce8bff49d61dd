# fsg_a211oi_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 597.0 | 446.5 | 4.70 | 3.33 | 10831.8 |  |
| 1 | 1.559 | 0.808 | 6 | 10.89 | 706.4 | 546.8 | 3.96 | 3.22 | 7690.1 | chosen |
| 2 | 3.118 | 0.274 | 8 | 14.52 | 1948.6 | 1611.8 | 4.18 | 3.55 | 28283.9 |  |

Choice: N factor 1.5589, P factor 0.8085.
