# fsg_o21ai_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.172 | 0.912 | 15 | 27.22 | 499.6 | 364.6 | 15.35 | 11.82 | 13597.7 | chosen |
| 1 | 1.000 | 1.000 | 17 | 30.84 | 462.8 | 336.1 | 15.45 | 11.84 | 14276.1 | energy 15.45 fJ above the start's 15.35 |
| 2 | 0.586 | 1.213 | 18 | 32.66 | 692.3 | 567.2 | 13.55 | 11.59 | 22609.7 | wider than step 0's 15 sites |
| 3 | 0.879 | 1.062 | 16 | 29.03 | 488.8 | 378.2 | 14.31 | 11.62 | 14191.4 | wider than step 0's 15 sites |
| 4 | 1.465 | 0.761 | 18 | 32.66 | 586.7 | 439.0 | 16.57 | 11.97 | 19161.6 | energy 16.57 fJ above the start's 15.35 |
| 5 | 1.615 | 0.684 | 21 | 38.10 | 643.2 | 486.1 | 17.56 | 12.12 | 24506.8 | energy 17.56 fJ above the start's 15.35 |
| 6 | 0.728 | 1.140 | 16 | 29.03 | 581.5 | 458.7 | 13.76 | 11.60 | 16881.6 | wider than step 0's 15 sites |
| 7 | 0.285 | 1.367 | 18 | 32.66 | 850.4 | 699.6 | 14.08 | 12.32 | 27774.6 | wider than step 0's 15 sites |

Choice: N factor 1.1719, P factor 0.9117.
