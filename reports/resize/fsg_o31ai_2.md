# fsg_o31ai_2: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.16 fF (the kit's x1 input on the same bench): 5.37..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 13 | 23.59 | 598.0 | 446.5 | 9.23 | 6.07 | 14105.2 | chosen |
| 1 | 0.779 | 1.076 | 12 | 21.77 | 708.0 | 567.2 | 8.69 | 5.90 | 15415.2 |  |
| 2 | 1.559 | 0.808 | 10 | 18.14 | 710.4 | 548.1 | 10.33 | 6.02 | 12889.0 | energy 10.33 fJ above the start's 9.23 |
| 3 | 2.338 | 0.541 | 15 | 27.22 | 1041.6 | 816.6 | 12.30 | 6.22 | 28348.5 | energy 12.30 fJ above the start's 9.23 |
| 4 | 0.379 | 1.213 | 12 | 21.77 | 1417.5 | 1166.0 | 7.66 | 5.91 | 30863.4 |  |

Choice: N factor 1.0000, P factor 1.0000.
