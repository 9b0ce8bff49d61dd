# fsg_nand2_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.785 | 1.221 | 10 | 18.14 | 377.7 | 283.6 | 11.64 | 12.03 | 6853.3 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 338.4 | 223.9 | 11.95 | 12.59 | 9210.9 | energy 11.95 fJ above the start's 11.64 |
| 2 | 0.589 | 1.423 | 12 | 21.77 | 472.8 | 378.2 | 11.25 | 11.79 | 10294.3 | wider than step 0's 10 sites |
| 3 | 0.981 | 1.019 | 12 | 21.77 | 332.6 | 228.4 | 11.72 | 12.39 | 7242.6 | energy 11.72 fJ above the start's 11.64 |
| 4 | 1.177 | 0.818 | 15 | 27.22 | 395.4 | 272.2 | 12.94 | 12.76 | 10761.4 | energy 12.94 fJ above the start's 11.64 |
| 5 | 1.373 | 0.616 | 17 | 30.84 | 494.3 | 362.9 | 13.33 | 13.06 | 15246.6 | energy 13.33 fJ above the start's 11.64 |
| 6 | 1.379 | 0.611 | 19 | 34.47 | 495.9 | 364.6 | 12.48 | 13.19 | 17094.7 | energy 12.48 fJ above the start's 11.64 |
| 7 | 1.082 | 0.916 | 15 | 27.22 | 363.2 | 243.0 | 13.13 | 12.55 | 9884.9 | energy 13.13 fJ above the start's 11.64 |
| 8 | 0.488 | 1.526 | 12 | 21.77 | 562.0 | 458.7 | 11.10 | 11.70 | 12236.8 | wider than step 0's 10 sites |

Choice: N factor 0.7849, P factor 1.2212.
