# fsg_nand3_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.656 | 1.531 | 15 | 27.22 | 519.9 | 425.4 | 15.98 | 12.51 | 14150.1 | chosen |
| 1 | 1.000 | 1.000 | 24 | 43.55 | 416.3 | 281.1 | 16.75 | 12.82 | 18128.0 | energy 16.75 fJ above the start's 15.98 |
| 2 | 0.820 | 1.278 | 18 | 32.66 | 432.4 | 342.7 | 16.66 | 12.38 | 14122.9 | energy 16.66 fJ above the start's 15.98 |
| 3 | 0.984 | 1.025 | 22 | 39.92 | 407.0 | 283.6 | 16.79 | 12.76 | 16244.4 | energy 16.79 fJ above the start's 15.98 |
| 4 | 1.148 | 0.772 | 24 | 43.55 | 511.4 | 362.9 | 17.20 | 13.09 | 22267.8 | energy 17.20 fJ above the start's 15.98 |
| 5 | 1.312 | 0.519 | 27 | 48.99 | 725.9 | 537.2 | 18.84 | 14.55 | 35562.6 | energy 18.84 fJ above the start's 15.98 |
| 6 | 1.152 | 0.765 | 28 | 50.80 | 526.8 | 364.6 | 21.43 | 13.24 | 26763.5 | energy 21.43 fJ above the start's 15.98 |
| 7 | 0.904 | 1.148 | 22 | 39.92 | 400.7 | 308.6 | 16.66 | 12.63 | 15993.4 | energy 16.66 fJ above the start's 15.98 |

Choice: N factor 0.6558, P factor 1.5307.
