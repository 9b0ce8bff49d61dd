# fsg_a211oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 618.0 | 446.5 | 8.22 | 6.20 | 16818.9 |  |
| 1 | 0.779 | 1.076 | 15 | 27.22 | 757.7 | 567.2 | 7.91 | 5.95 | 20620.7 |  |
| 2 | 1.559 | 0.808 | 11 | 19.96 | 715.2 | 546.8 | 8.01 | 6.20 | 14273.3 | chosen |
| 3 | 2.338 | 0.541 | 12 | 21.77 | 1029.7 | 816.6 | 8.00 | 6.56 | 22419.9 |  |
| 4 | 0.379 | 1.213 | 15 | 27.22 | 1425.7 | 1166.0 | 8.02 | 5.87 | 38801.3 |  |

Choice: N factor 1.5589, P factor 0.8085.
