# fsg_a31oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.914 | 1.066 | 10 | 18.14 | 532.4 | 425.4 | 6.78 | 6.19 | 9659.4 | chosen |
| 1 | 1.000 | 1.000 | 13 | 23.59 | 538.5 | 396.0 | 7.03 | 6.28 | 12701.5 | energy 7.03 fJ above the start's 6.78 |
| 2 | 1.371 | 0.714 | 13 | 23.59 | 727.1 | 544.4 | 7.11 | 6.56 | 17150.5 | energy 7.11 fJ above the start's 6.78 |
| 3 | 1.828 | 0.362 | 17 | 30.84 | 1375.1 | 1074.5 | 7.57 | 7.72 | 42414.1 | energy 7.57 fJ above the start's 6.78 |
| 4 | 1.605 | 0.533 | 17 | 30.84 | 961.4 | 729.1 | 7.60 | 7.28 | 29655.4 | energy 7.60 fJ above the start's 6.78 |
| 5 | 0.222 | 1.600 | 15 | 27.22 | 1209.0 | 1049.4 | 6.97 | 6.20 | 32903.8 | energy 6.97 fJ above the start's 6.78 |

Choice: N factor 0.9139, P factor 1.0664.
