# fsg_a31oi_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 13 | 23.59 | 538.5 | 392.3 | 6.99 | 6.31 | 12700.9 |  |
| 1 | 0.914 | 1.066 | 10 | 18.14 | 573.5 | 428.3 | 6.66 | 6.19 | 10404.9 | chosen |
| 2 | 1.371 | 0.714 | 13 | 23.59 | 727.0 | 544.4 | 7.10 | 6.56 | 17147.4 | energy 7.10 fJ above the start's 6.99 |
| 3 | 1.828 | 0.362 | 17 | 30.84 | 1379.9 | 1074.5 | 7.91 | 7.26 | 42562.4 | energy 7.91 fJ above the start's 6.99 |
| 4 | 1.605 | 0.533 | 17 | 30.84 | 958.0 | 729.1 | 7.54 | 7.19 | 29550.0 | energy 7.54 fJ above the start's 6.99 |
| 5 | 0.222 | 1.600 | 15 | 27.22 | 1992.4 | 1749.0 | 6.26 | 5.82 | 54225.2 |  |

Choice: N factor 0.9139, P factor 1.0664.
