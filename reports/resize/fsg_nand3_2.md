# fsg_nand3_2: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 2 x 3.15 fF (the kit's x1 input on the same bench): 5.36..7.26 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 2, step 0 is the family's drive 1 (its resize choice) with every device 2 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.656 | 1.531 | 8 | 14.52 | 508.7 | 425.4 | 8.01 | 6.50 | 7384.3 | chosen |
| 1 | 1.000 | 1.000 | 15 | 27.22 | 413.3 | 281.1 | 8.90 | 6.99 | 11249.6 | energy 8.90 fJ above the start's 8.01 |
| 2 | 0.984 | 1.025 | 11 | 19.96 | 402.4 | 283.6 | 8.46 | 6.48 | 8031.3 | energy 8.46 fJ above the start's 8.01 |
| 3 | 1.312 | 0.519 | 15 | 27.22 | 718.5 | 537.3 | 9.66 | 7.01 | 19555.6 | energy 9.66 fJ above the start's 8.01 |
| 4 | 1.640 | 0.014 | 18 | 32.66 | 733.9 | 537.3 | 10.70 | 8.13 | 23968.5 | energy 10.70 fJ above the start's 8.01 |
| 5 | 1.152 | 0.765 | 15 | 27.22 | 520.2 | 364.6 | 10.11 | 6.96 | 14157.8 | energy 10.11 fJ above the start's 8.01 |
| 6 | 0.160 | 2.296 | 11 | 19.96 | 1158.6 | 1049.4 | 8.10 | 6.15 | 23123.4 | energy 8.10 fJ above the start's 8.01 |

Choice: N factor 0.6558, P factor 1.5307.
