# fsg_o32ai_1: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 1 x 3.16 fF (the kit's x1 input on the same bench): 2.68..3.63 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 11 | 19.96 | 620.0 | 446.5 | 5.88 | 3.16 | 12375.1 | chosen |
| 1 | 1.559 | 0.808 | 8 | 14.52 | 730.0 | 548.1 | 6.06 | 3.10 | 10595.5 | energy 6.06 fJ above the start's 5.88 |
| 2 | 3.118 | 0.274 | 12 | 21.77 | 1918.5 | 1611.8 | 7.94 | 3.50 | 41770.2 | energy 7.94 fJ above the start's 5.88 |

Choice: N factor 1.0000, P factor 1.0000.
