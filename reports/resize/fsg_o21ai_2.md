# fsg_o21ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 460.5 | 334.7 | 7.73 | 6.02 | 8355.0 | chosen |
| 1 | 0.586 | 1.213 | 10 | 18.14 | 683.1 | 567.2 | 7.21 | 5.85 | 12395.0 |  |
| 2 | 1.172 | 0.912 | 8 | 14.52 | 495.6 | 364.6 | 7.82 | 5.94 | 7194.0 | energy 7.82 fJ above the start's 7.73 |
| 3 | 1.758 | 0.610 | 11 | 19.96 | 707.4 | 544.4 | 9.19 | 6.20 | 14118.5 | energy 9.19 fJ above the start's 7.73 |
| 4 | 0.285 | 1.367 | 10 | 18.14 | 1361.3 | 1166.0 | 6.56 | 5.84 | 24699.8 |  |

Choice: N factor 1.0000, P factor 1.0000.
