# fsg_o221ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.914 | 1.066 | 13 | 23.59 | 555.7 | 425.4 | 12.18 | 6.06 | 13108.0 | chosen |
| 1 | 1.000 | 1.000 | 18 | 32.66 | 552.6 | 396.0 | 12.86 | 6.14 | 18047.1 | energy 12.86 fJ above the start's 12.18 |
| 2 | 1.371 | 0.714 | 18 | 32.66 | 746.9 | 544.4 | 13.79 | 6.27 | 24392.7 | energy 13.79 fJ above the start's 12.18 |
| 3 | 1.828 | 0.362 | 24 | 43.55 | 1411.4 | 1074.5 | 15.59 | 6.70 | 61458.8 | energy 15.59 fJ above the start's 12.18 |
| 4 | 1.605 | 0.533 | 24 | 43.55 | 981.5 | 729.1 | 15.16 | 6.39 | 42738.3 | energy 15.16 fJ above the start's 12.18 |
| 5 | 0.222 | 1.600 | 17 | 30.84 | 1273.6 | 1049.4 | 11.60 | 6.39 | 39282.7 | wider than step 0's 13 sites |

Choice: N factor 0.9139, P factor 1.0664.
