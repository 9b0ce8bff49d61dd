# fsg_a222oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.559 | 0.808 | 17 | 30.84 | 777.1 | 546.8 | 13.74 | 6.21 | 23968.6 | chosen |
| 1 | 1.000 | 1.000 | 21 | 38.10 | 640.7 | 446.5 | 13.61 | 6.11 | 24412.0 | wider than step 0's 17 sites |
| 2 | 0.779 | 1.076 | 21 | 38.10 | 759.4 | 567.2 | 13.26 | 5.97 | 28935.3 | wider than step 0's 17 sites |
| 3 | 2.338 | 0.541 | 21 | 38.10 | 1144.4 | 816.6 | 14.87 | 6.59 | 43606.3 | energy 14.87 fJ above the start's 13.74 |
| 4 | 0.379 | 1.213 | 21 | 38.10 | 951.7 | 699.6 | 13.87 | 6.40 | 36260.2 | energy 13.87 fJ above the start's 13.74 |

Choice: N factor 1.5589, P factor 0.8085.
