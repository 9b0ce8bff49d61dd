# fsg_a22oi_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 23 | 41.73 | 474.4 | 333.3 | 19.16 | 12.19 | 19798.6 |  |
| 1 | 0.586 | 1.213 | 27 | 48.99 | 725.0 | 567.2 | 19.38 | 11.89 | 35516.3 | energy 19.38 fJ above the start's 19.16 |
| 2 | 0.879 | 1.062 | 23 | 41.73 | 504.9 | 378.2 | 18.73 | 12.03 | 21070.2 |  |
| 3 | 1.172 | 0.912 | 20 | 36.29 | 515.5 | 364.6 | 19.02 | 12.23 | 18707.0 | chosen |
| 4 | 1.465 | 0.761 | 23 | 41.73 | 605.5 | 436.7 | 19.80 | 12.62 | 25268.7 | energy 19.80 fJ above the start's 19.16 |
| 5 | 1.615 | 0.684 | 28 | 50.80 | 673.0 | 486.1 | 19.95 | 12.77 | 34193.0 | energy 19.95 fJ above the start's 19.16 |
| 6 | 0.728 | 1.140 | 23 | 41.73 | 604.9 | 458.7 | 18.79 | 11.88 | 25244.2 |  |
| 7 | 0.285 | 1.367 | 27 | 48.99 | 1384.0 | 1166.0 | 18.41 | 11.52 | 67800.5 |  |

Choice: N factor 1.1719, P factor 0.9117.
