# fsg_nand4_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 20 | 36.29 | 503.1 | 337.5 | 12.76 | 6.75 | 18255.0 |  |
| 1 | 0.591 | 1.840 | 11 | 19.96 | 663.9 | 567.2 | 10.60 | 6.10 | 13250.4 |  |
| 2 | 0.887 | 1.232 | 15 | 27.22 | 471.6 | 378.2 | 11.53 | 6.53 | 12835.5 | chosen |
| 3 | 1.183 | 0.624 | 19 | 34.47 | 746.2 | 537.3 | 11.88 | 7.61 | 25725.6 | input capacitance 7.61 fF outside 5.37..7.26 |
| 4 | 1.478 | 0.016 | 23 | 41.73 | 1435.4 | 1074.5 | 13.75 | 7.72 | 59901.0 | energy 13.75 fJ above the start's 12.76 |
| 5 | 1.039 | 0.920 | 19 | 34.47 | 536.2 | 364.6 | 12.00 | 6.96 | 18485.5 |  |
| 6 | 0.144 | 2.760 | 15 | 27.22 | 2538.2 | 2332.0 | 9.25 | 5.76 | 69080.2 |  |

Choice: N factor 0.8870, P factor 1.2323.
