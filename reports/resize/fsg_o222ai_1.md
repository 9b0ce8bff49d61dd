# fsg_o222ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 577.0 | 393.5 | 7.96 | 3.32 | 16751.6 |  |
| 1 | 0.914 | 1.066 | 9 | 16.33 | 567.0 | 425.4 | 6.71 | 3.20 | 9259.5 | chosen |
| 2 | 1.828 | 0.362 | 15 | 27.22 | 1507.5 | 1074.5 | 8.16 | 4.10 | 41028.4 | energy 8.16 fJ above the start's 7.96 |

Choice: N factor 0.9139, P factor 1.0664.
