# fsg_nor3_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 21 | 38.10 | 563.0 | 388.7 | 15.33 | 12.33 | 21450.7 | chosen |
| 1 | 0.680 | 1.055 | 21 | 38.10 | 769.5 | 567.2 | 16.41 | 12.19 | 29318.6 | energy 16.41 fJ above the start's 15.33 |
| 2 | 1.360 | 0.938 | 21 | 38.10 | 542.3 | 412.4 | 15.53 | 12.42 | 20663.1 | energy 15.53 fJ above the start's 15.33 |
| 3 | 2.040 | 0.822 | 18 | 32.66 | 611.6 | 471.1 | 15.77 | 11.87 | 19974.2 | energy 15.77 fJ above the start's 15.33 |
| 4 | 3.749 | 0.529 | 21 | 38.10 | 919.2 | 729.1 | 17.67 | 12.52 | 35024.8 | energy 17.67 fJ above the start's 15.33 |
| 5 | 2.720 | 0.705 | 16 | 29.03 | 704.4 | 546.8 | 16.67 | 12.05 | 20450.2 | energy 16.67 fJ above the start's 15.33 |
| 6 | 1.691 | 0.882 | 18 | 32.66 | 574.6 | 437.5 | 16.17 | 11.95 | 18766.8 | energy 16.17 fJ above the start's 15.33 |
| 7 | 0.662 | 1.058 | 21 | 38.10 | 789.6 | 583.0 | 16.39 | 12.20 | 30085.4 | energy 16.39 fJ above the start's 15.33 |

Choice: N factor 1.0000, P factor 1.0000.
