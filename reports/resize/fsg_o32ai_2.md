# fsg_o32ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 16 | 29.03 | 617.4 | 446.5 | 11.38 | 6.12 | 17923.3 | chosen |
| 1 | 0.779 | 1.076 | 16 | 29.03 | 741.2 | 567.2 | 10.89 | 6.04 | 21517.9 |  |
| 2 | 1.559 | 0.808 | 15 | 27.22 | 735.0 | 548.1 | 11.92 | 5.98 | 20004.2 | energy 11.92 fJ above the start's 11.38 |
| 3 | 2.338 | 0.541 | 18 | 32.66 | 1094.5 | 816.6 | 13.69 | 6.24 | 35745.5 | energy 13.69 fJ above the start's 11.38 |
| 4 | 0.379 | 1.213 | 16 | 29.03 | 1474.2 | 1166.0 | 10.28 | 6.04 | 42795.7 |  |

Choice: N factor 1.0000, P factor 1.0000.
