# fsg_o211ai_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.914 | 1.066 | 11 | 19.96 | 527.8 | 425.4 | 9.59 | 5.87 | 10534.0 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 538.2 | 396.0 | 10.06 | 6.02 | 14647.9 | energy 10.06 fJ above the start's 9.59 |
| 2 | 1.371 | 0.714 | 15 | 27.22 | 723.0 | 544.4 | 11.29 | 6.07 | 19678.0 | energy 11.29 fJ above the start's 9.59 |
| 3 | 1.828 | 0.362 | 20 | 36.29 | 1289.4 | 1074.5 | 13.27 | 6.78 | 46789.9 | energy 13.27 fJ above the start's 9.59 |
| 4 | 1.605 | 0.533 | 20 | 36.29 | 906.1 | 729.1 | 12.52 | 6.17 | 32881.0 | energy 12.52 fJ above the start's 9.59 |
| 5 | 0.222 | 1.600 | 12 | 21.77 | 1203.0 | 1049.4 | 8.41 | 6.17 | 26192.1 | wider than step 0's 11 sites |

Choice: N factor 0.9139, P factor 1.0664.
