# fsg_nor4_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 27 | 48.99 | 729.4 | 499.7 | 20.77 | 12.57 | 35733.5 |  |
| 1 | 0.873 | 1.016 | 27 | 48.99 | 795.3 | 567.2 | 19.46 | 12.83 | 38959.6 |  |
| 2 | 1.747 | 0.904 | 28 | 50.80 | 726.4 | 549.9 | 23.24 | 11.86 | 36905.9 | energy 23.24 fJ above the start's 20.77 |
| 3 | 2.620 | 0.792 | 23 | 41.73 | 808.3 | 628.2 | 19.88 | 11.89 | 33729.5 |  |
| 4 | 4.816 | 0.510 | 27 | 48.99 | 1235.1 | 972.2 | 21.86 | 12.52 | 60506.6 | energy 21.86 fJ above the start's 20.77 |
| 5 | 3.494 | 0.680 | 20 | 36.29 | 934.6 | 729.1 | 20.64 | 12.08 | 33914.4 |  |
| 6 | 2.172 | 0.849 | 23 | 41.73 | 755.3 | 583.3 | 19.48 | 11.80 | 31517.8 | chosen |
| 7 | 0.850 | 1.019 | 27 | 48.99 | 816.5 | 583.0 | 19.48 | 12.84 | 39998.9 |  |

Choice: N factor 2.1719, P factor 0.8494.
