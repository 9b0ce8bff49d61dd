# fsg_nor4_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 10 | 18.14 | 678.8 | 523.5 | 5.55 | 3.57 | 12316.6 |  |
| 1 | 3.668 | 0.713 | 6 | 10.89 | 913.9 | 729.1 | 5.00 | 3.13 | 9948.8 | chosen |
| 2 | 7.336 | 0.242 | 10 | 18.14 | 2567.2 | 2149.0 | 6.07 | 3.44 | 46578.9 | energy 6.07 fJ above the start's 5.55 |

Choice: N factor 3.6679, P factor 0.7134.
