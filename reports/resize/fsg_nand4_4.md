# fsg_nand4_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.591 | 1.840 | 20 | 36.29 | 665.4 | 567.2 | 20.09 | 12.05 | 24146.2 | chosen |
| 1 | 1.000 | 1.000 | 32 | 58.06 | 498.4 | 338.1 | 21.56 | 13.07 | 28937.9 | energy 21.56 fJ above the start's 20.09 |
| 2 | 0.739 | 1.536 | 23 | 41.73 | 550.9 | 456.9 | 20.00 | 12.45 | 22990.3 | wider than step 0's 20 sites |
| 3 | 0.887 | 1.232 | 28 | 50.80 | 472.4 | 378.2 | 21.01 | 12.80 | 23999.2 | energy 21.01 fJ above the start's 20.09 |
| 4 | 1.035 | 0.928 | 32 | 58.06 | 528.6 | 362.9 | 21.68 | 13.15 | 30689.0 | energy 21.68 fJ above the start's 20.09 |
| 5 | 1.183 | 0.624 | 37 | 67.13 | 759.0 | 537.2 | 26.50 | 13.54 | 50954.1 | energy 26.50 fJ above the start's 20.09 |
| 6 | 1.039 | 0.920 | 37 | 67.13 | 548.0 | 364.6 | 27.74 | 13.30 | 36790.1 | energy 27.74 fJ above the start's 20.09 |
| 7 | 0.815 | 1.380 | 28 | 50.80 | 510.3 | 411.5 | 20.90 | 12.61 | 25926.2 | energy 20.90 fJ above the start's 20.09 |

Choice: N factor 0.5913, P factor 1.8402.
