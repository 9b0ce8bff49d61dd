# fsg_nor2_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 419.9 | 277.1 | 11.99 | 11.93 | 11428.8 |  |
| 1 | 0.973 | 1.007 | 15 | 27.22 | 415.7 | 283.6 | 11.19 | 11.81 | 11314.9 |  |
| 2 | 1.459 | 0.882 | 12 | 21.77 | 428.0 | 314.1 | 11.80 | 11.82 | 9319.1 |  |
| 3 | 1.946 | 0.757 | 10 | 18.14 | 485.0 | 364.6 | 11.96 | 12.05 | 8799.7 |  |
| 4 | 2.682 | 0.568 | 15 | 27.22 | 622.0 | 486.1 | 12.69 | 12.44 | 16928.2 | energy 12.69 fJ above the start's 11.99 |
| 5 | 1.210 | 0.946 | 12 | 21.77 | 403.6 | 291.6 | 11.70 | 11.74 | 8787.1 | chosen |
| 6 | 0.473 | 1.135 | 15 | 27.22 | 757.6 | 583.0 | 12.08 | 11.52 | 20620.0 | energy 12.08 fJ above the start's 11.99 |

Choice: N factor 1.2096, P factor 0.9461.
