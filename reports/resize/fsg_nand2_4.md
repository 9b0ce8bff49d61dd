# fsg_nand2_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 15 | 27.22 | 340.0 | 223.9 | 12.70 | 12.61 | 9254.7 |  |
| 1 | 0.589 | 1.423 | 12 | 21.77 | 472.6 | 378.2 | 11.23 | 11.79 | 10288.9 |  |
| 2 | 0.785 | 1.221 | 10 | 18.14 | 377.1 | 283.6 | 11.73 | 12.05 | 6842.9 | chosen |
| 3 | 0.981 | 1.019 | 12 | 21.77 | 334.0 | 226.9 | 12.27 | 12.44 | 7272.6 |  |
| 4 | 1.177 | 0.818 | 15 | 27.22 | 395.1 | 272.2 | 12.92 | 12.76 | 10754.3 | energy 12.92 fJ above the start's 12.70 |
| 5 | 1.373 | 0.616 | 17 | 30.84 | 494.1 | 362.9 | 13.36 | 13.12 | 15240.0 | energy 13.36 fJ above the start's 12.70 |
| 6 | 1.379 | 0.611 | 19 | 34.47 | 495.5 | 364.6 | 12.46 | 13.18 | 17081.3 |  |
| 7 | 1.082 | 0.916 | 15 | 27.22 | 363.2 | 243.0 | 13.11 | 12.55 | 9883.5 | energy 13.11 fJ above the start's 12.70 |
| 8 | 0.488 | 1.526 | 12 | 21.77 | 561.8 | 458.7 | 11.08 | 11.70 | 12231.5 |  |

Choice: N factor 0.7849, P factor 1.2212.
