# fsg_a32oi_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.914 | 1.066 | 15 | 27.22 | 547.0 | 428.3 | 10.13 | 6.19 | 14886.5 | chosen |
| 1 | 1.000 | 1.000 | 16 | 29.03 | 554.8 | 396.0 | 10.25 | 6.34 | 16106.8 | energy 10.25 fJ above the start's 10.13 |
| 2 | 1.371 | 0.714 | 16 | 29.03 | 755.0 | 544.4 | 10.79 | 6.64 | 21916.9 | energy 10.79 fJ above the start's 10.13 |
| 3 | 1.828 | 0.362 | 21 | 38.10 | 1446.6 | 1074.5 | 11.26 | 7.84 | 55119.6 | energy 11.26 fJ above the start's 10.13 |
| 4 | 1.605 | 0.533 | 21 | 38.10 | 1007.6 | 729.1 | 11.25 | 7.51 | 38393.5 | energy 11.25 fJ above the start's 10.13 |
| 5 | 0.222 | 1.600 | 18 | 32.66 | 1264.8 | 1049.4 | 10.15 | 6.21 | 41308.9 | energy 10.15 fJ above the start's 10.13 |

Choice: N factor 0.9139, P factor 1.0664.
