# fsg_o221ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 18 | 32.66 | 552.9 | 392.3 | 12.90 | 6.17 | 18057.1 |  |
| 1 | 0.914 | 1.066 | 13 | 23.59 | 555.6 | 425.4 | 12.17 | 6.06 | 13105.3 | chosen |
| 2 | 1.371 | 0.714 | 18 | 32.66 | 755.2 | 544.4 | 13.77 | 6.27 | 24662.8 | energy 13.77 fJ above the start's 12.90 |
| 3 | 1.828 | 0.362 | 24 | 43.55 | 1444.9 | 1074.5 | 15.34 | 6.47 | 62917.3 | energy 15.34 fJ above the start's 12.90 |
| 4 | 1.605 | 0.533 | 24 | 43.55 | 999.4 | 729.1 | 15.00 | 6.40 | 43521.3 | energy 15.00 fJ above the start's 12.90 |
| 5 | 0.222 | 1.600 | 17 | 30.84 | 2103.9 | 1749.0 | 10.39 | 5.95 | 64895.6 |  |

Choice: N factor 0.9139, P factor 1.0664.
