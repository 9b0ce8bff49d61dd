# fsg_o21ai_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 17 | 30.84 | 460.4 | 334.0 | 15.46 | 11.87 | 14202.4 |  |
| 1 | 0.586 | 1.213 | 18 | 32.66 | 692.2 | 567.2 | 13.54 | 11.59 | 22605.8 |  |
| 2 | 0.879 | 1.062 | 16 | 29.03 | 488.6 | 378.2 | 14.30 | 11.62 | 14185.4 |  |
| 3 | 1.172 | 0.912 | 15 | 27.22 | 499.2 | 364.6 | 15.33 | 11.82 | 13586.2 | chosen |
| 4 | 1.465 | 0.761 | 18 | 32.66 | 584.1 | 436.7 | 16.62 | 12.02 | 19077.2 | energy 16.62 fJ above the start's 15.46 |
| 5 | 1.615 | 0.684 | 21 | 38.10 | 642.8 | 486.1 | 17.55 | 12.12 | 24492.5 | energy 17.55 fJ above the start's 15.46 |
| 6 | 0.728 | 1.140 | 16 | 29.03 | 581.3 | 458.7 | 13.74 | 11.60 | 16874.8 |  |
| 7 | 0.285 | 1.367 | 18 | 32.66 | 1321.7 | 1166.0 | 12.81 | 11.45 | 43167.0 |  |

Choice: N factor 1.1719, P factor 0.9117.
