# fsg_a221oi_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 28 | 50.80 | 616.2 | 446.5 | 19.42 | 12.07 | 31304.0 | chosen |
| 1 | 0.779 | 1.076 | 35 | 63.50 | 747.6 | 567.2 | 19.82 | 11.91 | 47477.1 | energy 19.82 fJ above the start's 19.42 |
| 2 | 1.169 | 0.942 | 28 | 50.80 | 649.1 | 471.1 | 19.33 | 12.07 | 32974.3 |  |
| 3 | 1.559 | 0.808 | 24 | 43.55 | 745.6 | 546.8 | 19.33 | 12.26 | 32468.5 |  |
| 4 | 2.149 | 0.606 | 30 | 54.43 | 982.4 | 729.1 | 20.68 | 12.67 | 53474.5 | energy 20.68 fJ above the start's 19.42 |
| 5 | 0.969 | 1.011 | 28 | 50.80 | 625.5 | 458.7 | 19.43 | 12.07 | 31775.0 | energy 19.43 fJ above the start's 19.42 |
| 6 | 0.379 | 1.213 | 35 | 63.50 | 1436.1 | 1166.0 | 18.47 | 11.50 | 91198.1 |  |

Choice: N factor 1.0000, P factor 1.0000.
