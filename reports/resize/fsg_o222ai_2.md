# fsg_o222ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.914 | 1.066 | 17 | 30.84 | 582.2 | 425.4 | 13.79 | 6.19 | 17957.0 | chosen |
| 1 | 1.000 | 1.000 | 21 | 38.10 | 572.0 | 396.0 | 14.41 | 6.32 | 21795.7 | energy 14.41 fJ above the start's 13.79 |
| 2 | 1.371 | 0.714 | 21 | 38.10 | 788.5 | 544.4 | 14.94 | 6.61 | 30044.3 | energy 14.94 fJ above the start's 13.79 |
| 3 | 1.828 | 0.362 | 28 | 50.80 | 1527.6 | 1074.5 | 15.90 | 6.70 | 77607.8 | energy 15.90 fJ above the start's 13.79 |
| 4 | 1.605 | 0.533 | 28 | 50.80 | 1053.1 | 729.1 | 15.72 | 6.58 | 53499.8 | energy 15.72 fJ above the start's 13.79 |
| 5 | 0.222 | 1.600 | 21 | 38.10 | 1352.4 | 1049.4 | 13.92 | 6.43 | 51530.9 | energy 13.92 fJ above the start's 13.79 |

Choice: N factor 0.9139, P factor 1.0664.
