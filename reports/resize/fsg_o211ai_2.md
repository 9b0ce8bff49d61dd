# fsg_o211ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 538.3 | 392.3 | 10.09 | 6.05 | 14651.1 |  |
| 1 | 0.914 | 1.066 | 11 | 19.96 | 527.7 | 425.4 | 9.58 | 5.88 | 10532.6 | chosen |
| 2 | 1.371 | 0.714 | 15 | 27.22 | 730.9 | 544.4 | 11.26 | 6.07 | 19891.7 | energy 11.26 fJ above the start's 10.09 |
| 3 | 1.828 | 0.362 | 20 | 36.29 | 1383.3 | 1074.5 | 12.80 | 6.30 | 50196.5 | energy 12.80 fJ above the start's 10.09 |
| 4 | 1.605 | 0.533 | 20 | 36.29 | 961.0 | 729.1 | 12.23 | 6.16 | 34871.2 | energy 12.23 fJ above the start's 10.09 |
| 5 | 0.222 | 1.600 | 12 | 21.77 | 1958.5 | 1749.0 | 7.60 | 5.89 | 42641.2 |  |

Choice: N factor 0.9139, P factor 1.0664.
