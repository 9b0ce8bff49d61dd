# fsg_a221oi_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.559 | 0.808 | 24 | 43.55 | 745.7 | 546.8 | 19.35 | 12.26 | 32470.4 | chosen |
| 1 | 1.000 | 1.000 | 28 | 50.80 | 619.2 | 447.7 | 19.67 | 12.01 | 31455.2 | energy 19.67 fJ above the start's 19.35 |
| 2 | 0.779 | 1.076 | 35 | 63.50 | 751.1 | 567.2 | 21.12 | 11.91 | 47695.9 | energy 21.12 fJ above the start's 19.35 |
| 3 | 1.169 | 0.942 | 28 | 50.80 | 649.6 | 471.1 | 19.46 | 12.07 | 33000.7 | energy 19.46 fJ above the start's 19.35 |
| 4 | 2.149 | 0.606 | 30 | 54.43 | 987.9 | 729.1 | 20.53 | 12.70 | 53772.1 | energy 20.53 fJ above the start's 19.35 |
| 5 | 0.969 | 1.011 | 28 | 50.80 | 626.2 | 458.7 | 19.76 | 12.07 | 31813.1 | energy 19.76 fJ above the start's 19.35 |
| 6 | 0.379 | 1.213 | 35 | 63.50 | 932.0 | 699.6 | 21.63 | 12.55 | 59183.9 | energy 21.63 fJ above the start's 19.35 |

Choice: N factor 1.5589, P factor 0.8085.
