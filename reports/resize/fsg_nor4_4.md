# fsg_nor4_4: resize loop

Each row is one candidate (step 0: the family's drive 1, times the drive), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.15 fF (the kit's x1 input on the same bench): 10.73..14.51 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

At drive 4, step 0 is the family's drive 1 (its resize choice) with every device 4 times as wide; another candidate is chosen only if it is no wider than step 0 and has a lower delay (or the same delay and less energy).

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.668 | 0.713 | 19 | 34.47 | 928.9 | 729.1 | 20.11 | 12.13 | 32022.7 | chosen |
| 1 | 1.000 | 1.000 | 27 | 48.99 | 687.9 | 523.5 | 20.92 | 12.56 | 33697.5 | energy 20.92 fJ above the start's 20.11 |
| 2 | 0.917 | 1.067 | 27 | 48.99 | 653.3 | 490.5 | 22.24 | 13.16 | 32006.1 | energy 22.24 fJ above the start's 20.11 |
| 3 | 1.834 | 0.949 | 27 | 48.99 | 713.7 | 549.9 | 20.39 | 12.81 | 34964.0 | energy 20.39 fJ above the start's 20.11 |
| 4 | 2.751 | 0.831 | 23 | 41.73 | 808.6 | 628.2 | 19.90 | 11.90 | 33741.8 | wider than step 0's 19 sites |
| 5 | 5.056 | 0.535 | 27 | 48.99 | 1235.0 | 972.2 | 21.89 | 12.52 | 60503.4 | energy 21.89 fJ above the start's 20.11 |
| 6 | 2.280 | 0.892 | 23 | 41.73 | 755.4 | 583.3 | 19.50 | 11.80 | 31523.5 | wider than step 0's 19 sites |
| 7 | 0.892 | 1.070 | 27 | 48.99 | 648.7 | 486.1 | 22.38 | 13.24 | 31777.4 | energy 22.38 fJ above the start's 20.11 |

Choice: N factor 3.6679, P factor 0.7134.
