# fsg_a33oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.914 | 1.066 | 17 | 30.84 | 563.6 | 425.4 | 13.68 | 6.30 | 17384.1 | chosen |
| 1 | 1.000 | 1.000 | 21 | 38.10 | 585.1 | 396.0 | 14.08 | 6.30 | 22293.8 | energy 14.08 fJ above the start's 13.68 |
| 2 | 1.371 | 0.714 | 21 | 38.10 | 796.1 | 544.4 | 14.28 | 6.52 | 30332.5 | energy 14.28 fJ above the start's 13.68 |
| 3 | 1.828 | 0.362 | 29 | 52.62 | 1547.9 | 1074.5 | 14.96 | 6.85 | 81448.6 | energy 14.96 fJ above the start's 13.68 |
| 4 | 1.605 | 0.533 | 29 | 52.62 | 1072.0 | 729.1 | 14.87 | 6.79 | 56407.3 | energy 14.87 fJ above the start's 13.68 |
| 5 | 0.222 | 1.600 | 21 | 38.10 | 1318.4 | 1049.4 | 13.69 | 6.22 | 50235.3 | energy 13.69 fJ above the start's 13.68 |

Choice: N factor 0.9139, P factor 1.0664.
