# fsg_nand3_4: resize loop

Each row is one candidate (step 0: the switch model's sizes), rebuilt, laid out, extracted (klayout-pex) and measured at tt. The choice has the least slowest-arc delay times area among those whose internal energy is no higher than step 0's and whose largest input capacitance lies within 15 % of 4 x 3.16 fF (the kit's x1 input on the same bench): 10.73..14.52 fF. The switch model's prediction (0.69 R_worst C_load) stands next to the extracted delay.

| step | N factor | P factor | sites | area um2 | delay ps | switch model ps | energy fJ | input cap fF | delay x area | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 24 | 43.55 | 414.5 | 281.1 | 16.76 | 12.84 | 18049.5 |  |
| 1 | 0.656 | 1.531 | 16 | 29.03 | 516.3 | 425.4 | 16.21 | 12.03 | 14987.8 |  |
| 2 | 0.820 | 1.278 | 18 | 32.66 | 429.8 | 340.3 | 16.69 | 12.42 | 14037.8 | chosen |
| 3 | 0.984 | 1.025 | 22 | 39.92 | 406.7 | 283.6 | 16.77 | 12.75 | 16234.8 | energy 16.77 fJ above the start's 16.76 |
| 4 | 1.148 | 0.772 | 24 | 43.55 | 511.4 | 362.9 | 17.25 | 13.15 | 22269.1 | energy 17.25 fJ above the start's 16.76 |
| 5 | 1.312 | 0.519 | 28 | 50.80 | 725.9 | 537.2 | 20.60 | 13.41 | 36876.6 | energy 20.60 fJ above the start's 16.76 |
| 6 | 1.152 | 0.765 | 28 | 50.80 | 526.5 | 364.6 | 21.41 | 13.23 | 26749.6 | energy 21.41 fJ above the start's 16.76 |
| 7 | 0.904 | 1.148 | 22 | 39.92 | 400.5 | 308.6 | 16.64 | 12.62 | 15988.0 |  |

Choice: N factor 0.8198, P factor 1.2779.
