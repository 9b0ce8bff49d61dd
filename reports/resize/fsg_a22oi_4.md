# fsg_a22oi_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 19 | 34.47 | 519.2 | 364.6 | 19.49 | 12.36 | 17897.8 | chosen |
| 1 | 1.000 | 1.000 | 23 | 41.73 | 476.5 | 335.0 | 19.13 | 12.16 | 19884.9 | wider than step 0's 19 sites |
| 2 | 0.586 | 1.213 | 27 | 48.99 | 725.2 | 567.2 | 19.40 | 11.89 | 35524.5 | wider than step 0's 19 sites |
| 3 | 0.879 | 1.062 | 23 | 41.73 | 505.0 | 378.2 | 18.76 | 12.03 | 21076.3 | wider than step 0's 19 sites |
| 4 | 1.465 | 0.761 | 23 | 41.73 | 605.4 | 436.7 | 19.76 | 12.58 | 25265.8 | energy 19.76 fJ above the start's 19.49 |
| 5 | 1.615 | 0.684 | 28 | 50.80 | 673.3 | 486.1 | 19.97 | 12.77 | 34207.3 | energy 19.97 fJ above the start's 19.49 |
| 6 | 0.728 | 1.140 | 23 | 41.73 | 605.1 | 458.7 | 18.81 | 11.88 | 25251.0 | wider than step 0's 19 sites |
| 7 | 0.285 | 1.367 | 27 | 48.99 | 896.7 | 699.6 | 20.24 | 12.50 | 43930.3 | energy 20.24 fJ above the start's 19.49 |

Choice: N factor 1.1719, P factor 0.9117.
