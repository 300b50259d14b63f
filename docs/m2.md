# M2: our adders beside the kit's on SKY130, both extracted

Written by `make adders` (`gatelabs adders`, src/adderbench/); do not edit. Every number: [m2/sweep.csv](m2/sweep.csv).

## Bench

- Every cell Magic-extracted from its GDS with R and C (`extresist`, `cthresh 0`): ours from the generated GDS, the kit's read from the kit GDS.
- Each input: ideal PWL source (10 ps edges) -> two kit `inv_1` in series -> the cell pin. Each output: two kit `inv_1` in series as its load.
- The cell alone on its own supply (its power is the cell's); drivers and loads on another source at the same voltage.
- Pattern: every ordered pair of input vectors (56 transitions for three inputs, 12 for two), one vector per 10 ns slot.
- Worst delay: the largest 50 %-to-50 % delay from a switching cell input pin to an output pin over every transition that switches an output. Average power: the cell supply's energy over the transition slots divided by their time. PDP: their product.
- FAIL: an output on the wrong side of 20 % / 80 % of VDD at the end of any slot, an expected output edge missing, or a simulation that did not finish; the reason is kept in the CSV.
- The cell supply's power leaves out energy a cell draws through its input pins from the drivers: a cell that passes inputs through transmission gates (tgmaj_1 entirely) shows little supply power for that reason.
- Sweep: VDD 1.0-1.8 V x -40/27/125 C at tt, plus ss and ff at 1.8 V 27 C. Models: the kit's combined models, as the Liberty flow includes them.

## Goals (tt 1.8 V 27 C)

| goal | measured | met |
|---|---|---|
| fa16_1 PDP <= 0.6 x kit fa_1, correct at every sweep point | PDP 0.9771 fJ = 0.83 x fa_1's 1.178 fJ; FAIL at some point | no |
| fa28_1 worst delay within 5 % of kit fa_1 at no more area | delay 504.2 ps vs 558.0 ps (-9.6 %); area 21.27 vs 20.02 um^2 | no |

Area against the kit's sites for the same function (fa16_1 <= 16, fa28_1 <= 16, fa28_2 <= 18, ha_1 <= 10, xnx8_1 <= 7), each miss with its cause, and the devices each cell needed to switch at ss -40 C: [docs/m2_cells.md](m2_cells.md).

## Worst-case delay (ps)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (7077) | FAIL (6545) | FAIL (7913) | FAIL (7843) | FAIL (7341) | FAIL (7424) | FAIL (6490) | FAIL (6837) | FAIL (6543) | FAIL (7728) | FAIL (7514) | FAIL (4001) | FAIL (5738) |
| tt | -40 | 1.2 | 3103 | 3029 | 1499 | 959.2 | 793.9 | 2916 | 2829 | 2907 | 1500 | 1732 | 1596 | FAIL (737.0) | 564.7 |
| tt | -40 | 1.4 | 1315 | 1292 | 637.6 | 368.8 | 316.8 | 1200 | 1194 | 1233 | 624.7 | 683.8 | 788.4 | 1269 | 207.5 |
| tt | -40 | 1.6 | 802.2 | 797.1 | 387.5 | 220.1 | 193.7 | 724.9 | 731.2 | 755.8 | 413.8 | 403.5 | 525.6 | 349.8 | 118.3 |
| tt | -40 | 1.8 | 580.0 | 583.1 | 281.4 | 160.8 | 145.7 | 522.9 | 532.5 | 550.3 | 317.1 | 303.6 | 408.2 | 249.2 | 85.18 |
| tt | 27 | 1.0 | 6024 | 5454 | 2946 | 1814 | 1384 | 5265 | 5074 | 5223 | 2759 | 3192 | 3152 | FAIL (1372) | 1057 |
| tt | 27 | 1.2 | 2023 | 1913 | 990.6 | 562.4 | 452.0 | 1774 | 1761 | 1820 | 970.8 | 1029 | 1250 | 3484 | 311.3 |
| tt | 27 | 1.4 | 1092 | 1057 | 535.4 | 298.4 | 249.0 | 957.6 | 968.7 | 1003 | 577.6 | 546.7 | 749.1 | 707.7 | 157.7 |
| tt | 27 | 1.6 | 735.3 | 725.7 | 362.6 | 201.1 | 172.3 | 640.0 | 658.8 | 682.7 | 413.7 | 398.7 | 534.2 | 318.2 | 102.7 |
| tt | 27 | 1.8 | 558.0 | 559.8 | 274.0 | 154.4 | 135.3 | 478.4 | 504.2 | 522.2 | 327.8 | 320.3 | 424.8 | 262.1 | 76.87 |
| tt | 125 | 1.0 | 2680 | 2502 | 1330 | 747.5 | 549.9 | 2242 | 2265 | 2355 | 1600 | 1565 | 2701 | 5241 | 385.1 |
| tt | 125 | 1.2 | 1377 | 1335 | 688.7 | 384.9 | 291.2 | 1174 | 1203 | 1254 | 831.0 | 803.4 | 1163 | 1313 | 194.2 |
| tt | 125 | 1.4 | 890.2 | 884.4 | 447.7 | 250.6 | 197.9 | 758.8 | 791.9 | 828.3 | 557.9 | 542.9 | 747.4 | 480.4 | 122.5 |
| tt | 125 | 1.6 | 655.8 | 663.6 | 330.3 | 185.8 | 151.2 | 550.0 | 591.8 | 618.4 | 424.2 | 417.8 | 556.5 | 338.8 | 89.14 |
| tt | 125 | 1.8 | 526.3 | 539.2 | 263.4 | 149.7 | 124.9 | 429.2 | 478.7 | 499.8 | 347.5 | 346.4 | 450.6 | 286.5 | 69.15 |
| ss | 27 | 1.8 | 750.9 | 732.7 | 366.0 | 190.5 | 167.7 | 626.4 | 651.3 | 674.5 | 411.6 | 399.3 | 526.9 | 334.0 | 97.92 |
| ff | 27 | 1.8 | 432.7 | 444.7 | 216.5 | 130.1 | 116.4 | 372.2 | 401.9 | 418.4 | 266.1 | 262.5 | 335.2 | 209.6 | 62.38 |

## Average power (uW)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (0.3147) | FAIL (0.4063) | FAIL (0.4383) | FAIL (0.2327) | FAIL (0.2687) | FAIL (0.3433) | FAIL (0.3722) | FAIL (0.4027) | FAIL (0.4325) | FAIL (0.3924) | FAIL (1.021) | FAIL (0.1852) | FAIL (0.00001023) |
| tt | -40 | 1.2 | 0.8114 | 1.095 | 0.6949 | 0.4558 | 0.4422 | 0.8066 | 0.9436 | 1.054 | 0.7073 | 0.7516 | 1.601 | FAIL (0.4536) | 0.00004894 |
| tt | -40 | 1.4 | 1.150 | 1.553 | 0.9839 | 0.6541 | 0.6315 | 1.142 | 1.336 | 1.495 | 1.025 | 1.081 | 2.321 | 0.9764 | 0.00008479 |
| tt | -40 | 1.6 | 1.554 | 2.093 | 1.315 | 0.8767 | 0.8464 | 1.527 | 1.803 | 2.017 | 1.394 | 1.457 | 3.135 | 1.334 | 0.0001948 |
| tt | -40 | 1.8 | 2.023 | 2.728 | 1.699 | 1.153 | 1.110 | 1.959 | 2.346 | 2.624 | 1.807 | 1.873 | 4.051 | 1.732 | 0.0002546 |
| tt | 27 | 1.0 | 0.5584 | 0.7559 | 0.4787 | 0.3216 | 0.3055 | 0.5720 | 0.6497 | 0.7276 | 0.5133 | 0.5576 | 1.216 | FAIL (0.2248) | 0.00002562 |
| tt | 27 | 1.2 | 0.8450 | 1.143 | 0.7224 | 0.4905 | 0.4669 | 0.8602 | 0.9822 | 1.101 | 0.7860 | 0.8414 | 1.847 | 0.7426 | 0.00005915 |
| tt | 27 | 1.4 | 1.194 | 1.613 | 1.014 | 0.6922 | 0.6593 | 1.202 | 1.389 | 1.554 | 1.114 | 1.179 | 2.596 | 1.064 | 0.00003985 |
| tt | 27 | 1.6 | 1.612 | 2.178 | 1.357 | 0.9257 | 0.8819 | 1.595 | 1.872 | 2.094 | 1.491 | 1.563 | 3.422 | 1.436 | 0.0001519 |
| tt | 27 | 1.8 | 2.110 | 2.873 | 1.750 | 1.207 | 1.150 | 2.042 | 2.442 | 2.741 | 1.919 | 1.996 | 4.360 | 1.844 | 0.0002177 |
| tt | 125 | 1.0 | 0.6021 | 0.8178 | 0.5126 | 0.3620 | 0.3352 | 0.6629 | 0.7014 | 0.7871 | 0.6459 | 0.7136 | 1.856 | 0.5942 | 0.00003994 |
| tt | 125 | 1.2 | 0.9033 | 1.227 | 0.7634 | 0.5391 | 0.5019 | 0.9513 | 1.052 | 1.179 | 0.9099 | 0.9764 | 2.268 | 0.8690 | 0.00006582 |
| tt | 125 | 1.4 | 1.276 | 1.741 | 1.067 | 0.7505 | 0.7007 | 1.301 | 1.482 | 1.664 | 1.242 | 1.315 | 2.965 | 1.200 | 0.00008788 |
| tt | 125 | 1.6 | 1.734 | 2.395 | 1.431 | 0.9954 | 0.9331 | 1.712 | 2.000 | 2.262 | 1.635 | 1.717 | 3.794 | 1.591 | 0.00009826 |
| tt | 125 | 1.8 | 2.299 | 3.244 | 1.858 | 1.287 | 1.208 | 2.189 | 2.621 | 3.003 | 2.087 | 2.184 | 4.735 | 2.025 | 0.0001458 |
| ss | 27 | 1.8 | 2.060 | 2.785 | 1.734 | 1.192 | 1.136 | 2.018 | 2.392 | 2.675 | 1.884 | 1.973 | 4.294 | 1.842 | 0.0001984 |
| ff | 27 | 1.8 | 2.194 | 3.036 | 1.796 | 1.200 | 1.141 | 2.072 | 2.519 | 2.859 | 1.974 | 2.031 | 4.269 | 1.846 | 0.0002741 |

## PDP (fJ)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (2.227) | FAIL (2.659) | FAIL (3.468) | FAIL (1.825) | FAIL (1.972) | FAIL (2.549) | FAIL (2.416) | FAIL (2.754) | FAIL (2.830) | FAIL (3.032) | FAIL (7.669) | FAIL (0.7408) | FAIL (0.00005873) |
| tt | -40 | 1.2 | 2.518 | 3.318 | 1.042 | 0.4372 | 0.3511 | 2.352 | 2.669 | 3.065 | 1.061 | 1.302 | 2.555 | FAIL (0.3343) | 0.00002764 |
| tt | -40 | 1.4 | 1.513 | 2.006 | 0.6273 | 0.2412 | 0.2001 | 1.370 | 1.595 | 1.844 | 0.6402 | 0.7392 | 1.830 | 1.239 | 0.00001760 |
| tt | -40 | 1.6 | 1.247 | 1.668 | 0.5096 | 0.1930 | 0.1640 | 1.107 | 1.318 | 1.524 | 0.5767 | 0.5877 | 1.648 | 0.4665 | 0.00002304 |
| tt | -40 | 1.8 | 1.173 | 1.591 | 0.4782 | 0.1854 | 0.1617 | 1.024 | 1.249 | 1.444 | 0.5730 | 0.5685 | 1.654 | 0.4316 | 0.00002169 |
| tt | 27 | 1.0 | 3.364 | 4.122 | 1.410 | 0.5833 | 0.4227 | 3.012 | 3.296 | 3.800 | 1.416 | 1.780 | 3.834 | FAIL (0.3085) | 0.00002707 |
| tt | 27 | 1.2 | 1.710 | 2.186 | 0.7156 | 0.2759 | 0.2111 | 1.526 | 1.730 | 2.004 | 0.7631 | 0.8662 | 2.308 | 2.587 | 0.00001841 |
| tt | 27 | 1.4 | 1.304 | 1.706 | 0.5429 | 0.2066 | 0.1642 | 1.151 | 1.345 | 1.559 | 0.6432 | 0.6444 | 1.945 | 0.7531 | 0.000006286 |
| tt | 27 | 1.6 | 1.185 | 1.581 | 0.4918 | 0.1862 | 0.1520 | 1.021 | 1.233 | 1.430 | 0.6169 | 0.6234 | 1.828 | 0.4569 | 0.00001559 |
| tt | 27 | 1.8 | 1.178 | 1.609 | 0.4795 | 0.1863 | 0.1556 | 0.9771 | 1.231 | 1.431 | 0.6292 | 0.6393 | 1.852 | 0.4833 | 0.00001673 |
| tt | 125 | 1.0 | 1.614 | 2.046 | 0.6816 | 0.2706 | 0.1843 | 1.486 | 1.589 | 1.854 | 1.033 | 1.116 | 5.014 | 3.114 | 0.00001538 |
| tt | 125 | 1.2 | 1.244 | 1.639 | 0.5257 | 0.2075 | 0.1461 | 1.116 | 1.266 | 1.479 | 0.7561 | 0.7844 | 2.637 | 1.141 | 0.00001278 |
| tt | 125 | 1.4 | 1.136 | 1.540 | 0.4777 | 0.1880 | 0.1387 | 0.9870 | 1.173 | 1.378 | 0.6929 | 0.7141 | 2.216 | 0.5762 | 0.00001077 |
| tt | 125 | 1.6 | 1.137 | 1.589 | 0.4725 | 0.1850 | 0.1411 | 0.9414 | 1.184 | 1.399 | 0.6933 | 0.7175 | 2.111 | 0.5389 | 0.000008759 |
| tt | 125 | 1.8 | 1.210 | 1.749 | 0.4894 | 0.1926 | 0.1509 | 0.9393 | 1.255 | 1.501 | 0.7254 | 0.7563 | 2.133 | 0.5801 | 0.00001008 |
| ss | 27 | 1.8 | 1.547 | 2.041 | 0.6348 | 0.2270 | 0.1906 | 1.264 | 1.558 | 1.804 | 0.7756 | 0.7881 | 2.262 | 0.6154 | 0.00001943 |
| ff | 27 | 1.8 | 0.9491 | 1.350 | 0.3888 | 0.1562 | 0.1328 | 0.7713 | 1.012 | 1.196 | 0.5251 | 0.5331 | 1.431 | 0.3870 | 0.00001710 |

## At tt 1.8 V 27 C, with area and transistor count

| cell | power (uW) | worst delay (ps) | PDP (fJ) | area (um^2) | transistors | status |
|---|---|---|---|---|---|---|
| fa_1 (kit) | 2.110 | 558.0 | 1.178 | 20.02 | 28 | ok |
| fa_2 (kit) | 2.873 | 559.8 | 1.609 | 22.52 | 32 | ok |
| ha_1 (kit) | 1.750 | 274.0 | 0.4795 | 12.51 | 14 | ok |
| xor2_1 (kit) | 1.207 | 154.4 | 0.1863 | 8.758 | 10 | ok |
| xnor2_1 (kit) | 1.150 | 135.3 | 0.1556 | 8.758 | 10 | ok |
| fa16_1 | 2.042 | 478.4 | 0.9771 | 20.02 | 18 | ok |
| fa28_1 | 2.442 | 504.2 | 1.231 | 21.27 | 30 | ok |
| fa28_2 | 2.741 | 522.2 | 1.431 | 22.52 | 32 | ok |
| ha_1 | 1.919 | 327.8 | 0.6292 | 13.76 | 12 | ok |
| xnx8_1 | 1.996 | 320.3 | 0.6393 | 11.26 | 9 | ok |
| xnx2_1 | 4.360 | 424.8 | 1.852 | 17.52 | 14 | ok |
| cplsum_1 | 1.844 | 262.1 | 0.4833 | 13.76 | 7 | ok |
| tgmaj_1 | 0.0002177 | 76.87 | 0.00001673 | 6.256 | 4 | ok |

Beside it, as context only, Table 1 of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)" (section 4, Simulation results): 1.8 V, 50 MHz, room temperature. Not SKY130 and not comparable number for number: another process, simulator and testbench sizing.

| adder (seed Table 1) | power (uW) | delay (ps) | PDP (fJ) | transistors |
|---|---|---|---|---|
| [1] CPL + TG hybrid | 23.5 | 445 | 10.46 | 26 |
| [6] BBL-PT hybrid | 19.8 | 493 | 9.76 | 23 |
| [7] PT + static CMOS hybrid | 26.4 | 528 | 13.94 | 24 |
| proposed DCVSL-CPL-TG (our fa16_1) | 14.6 | 426 | 6.22 | 16 |

## Worst transitions at tt 1.8 V 27 C

- fa_1 (kit): transition 18 (A/B/CIN=011 -> A/B/CIN=001) B -> SUM
- fa_2 (kit): transition 34 (A/B/CIN=110 -> A/B/CIN=010) A -> SUM
- ha_1 (kit): transition 4 (A/B=10 -> A/B=00) A -> SUM
- xor2_1 (kit): transition 4 (A/B=10 -> A/B=00) A -> X
- xnor2_1 (kit): transition 4 (A/B=10 -> A/B=00) A -> Y
- fa16_1: transition 22 (A/B/CIN=101 -> A/B/CIN=001) A -> SUM
- fa28_1: transition 22 (A/B/CIN=101 -> A/B/CIN=001) A -> SUM
- fa28_2: transition 22 (A/B/CIN=101 -> A/B/CIN=001) A -> SUM
- ha_1: transition 10 (A/B=11 -> A/B=10) B -> COUT
- xnx8_1: transition 3 (A/B=00 -> A/B=10) A -> X
- xnx2_1: transition 6 (A/B=11 -> A/B=01) A -> X
- cplsum_1: transition 3 (CIN/H=00 -> CIN/H=10) CIN -> S
- tgmaj_1: transition 5 (A/CIN/H=000 -> A/CIN/H=011) H -> COUT

## Failures

- fa_1 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 103 more)
- fa_2 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 104 more)
- ha_1 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B=01 -> A/B=00): SUM did not fall through 50 % (and 5 more)
- xor2_1 (kit) at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X did not rise through 50 % (and 7 more)
- xnor2_1 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B=01 -> A/B=00): Y at 0.603 V at the end of the slot; expected 1 (and 1 more)
- fa16_1 at tt_n40C_1v00: FAIL transition 1 (A/B/CIN=000 -> A/B/CIN=001): SUM at 0.690 V at the end of the slot; expected 1 (and 65 more)
- fa28_1 at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 106 more)
- fa28_2 at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 102 more)
- ha_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): SUM at 0.630 V at the end of the slot; expected 1 (and 14 more)
- xnx8_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X at 0.634 V at the end of the slot; expected 1 (and 10 more)
- xnx2_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X at 0.505 V at the end of the slot; expected 1 (and 10 more)
- cplsum_1 at tt_n40C_1v00: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 12 more)
- cplsum_1 at tt_n40C_1v20: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 10 more)
- cplsum_1 at tt_027C_1v00: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 12 more)
- tgmaj_1 at tt_n40C_1v00: FAIL transition 5 (A/CIN/H=000 -> A/CIN/H=011): COUT at 0.758 V at the end of the slot; expected 1 (and 5 more)

## Timestep check (tt 1.8 V 27 C, once per cell)

- timestep fa_1 (kit): 20.00 ps -> 558.0 ps, 10.00 ps -> 558.3 ps; halving changes the worst delay by 0.045 %; sweep step 20.00 ps
- timestep fa_2 (kit): 20.00 ps -> 559.8 ps, 10.00 ps -> 559.5 ps; halving changes the worst delay by 0.054 %; sweep step 20.00 ps
- timestep ha_1 (kit): 20.00 ps -> 274.0 ps, 10.00 ps -> 274.8 ps; halving changes the worst delay by 0.308 %; sweep step 20.00 ps
- timestep xor2_1 (kit): 20.00 ps -> 154.4 ps, 10.00 ps -> 154.3 ps; halving changes the worst delay by 0.041 %; sweep step 20.00 ps
- timestep xnor2_1 (kit): 20.00 ps -> 135.3 ps, 10.00 ps -> 135.5 ps; halving changes the worst delay by 0.125 %; sweep step 20.00 ps
- timestep fa16_1: 20.00 ps -> 478.4 ps, 10.00 ps -> 479.7 ps; halving changes the worst delay by 0.280 %; sweep step 20.00 ps
- timestep fa28_1: 20.00 ps -> 504.2 ps, 10.00 ps -> 503.4 ps; halving changes the worst delay by 0.172 %; sweep step 20.00 ps
- timestep fa28_2: 20.00 ps -> 522.2 ps, 10.00 ps -> 521.7 ps; halving changes the worst delay by 0.089 %; sweep step 20.00 ps
- timestep ha_1: 20.00 ps -> 327.8 ps, 10.00 ps -> 328.4 ps; halving changes the worst delay by 0.173 %; sweep step 20.00 ps
- timestep xnx8_1: 20.00 ps -> 320.3 ps, 10.00 ps -> 320.2 ps; halving changes the worst delay by 0.020 %; sweep step 20.00 ps
- timestep xnx2_1: 20.00 ps -> 424.8 ps, 10.00 ps -> 422.7 ps; halving changes the worst delay by 0.499 %; sweep step 20.00 ps
- timestep cplsum_1: 20.00 ps -> 262.1 ps, 10.00 ps -> 261.8 ps; halving changes the worst delay by 0.129 %; sweep step 20.00 ps
- timestep tgmaj_1: 20.00 ps -> 76.87 ps, 10.00 ps -> 77.36 ps; halving changes the worst delay by 0.631 %; sweep step 20.00 ps

## Ripple-carry chains (4 and 8 bits, routed by OpenROAD)

Each full adder in 4- and 8-bit ripple-carry chains, placed and routed, signed off and simulated after routing (blocks/chains/, `make chains`). How it is run, OpenSTA against the simulation and the times: [m2_chains.md](m2_chains.md). "CIN->COUT" is the slower edge of the post-route (RC) simulation; per bit = (8-bit - 4-bit) / 4; area is the cells' area.

<!-- chain table: begin (blocks/chains/table.py) -->
| cell | corner | area 4 / 8 bits (um^2, cells) | CIN->COUT 4 bits (ps) | CIN->COUT 8 bits (ps) | per bit (ps) | energy per addition 4 / 8 bits (fJ) | OpenSTA CIN->COUT 4 / 8 bits (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | tt | 80.1 / 160.2 | 1832 | 3478 | 412 | 180 / 342 | 1621 / 3149 |
| sky130_fd_sc_hd__fa_1 | ss | 80.1 / 160.2 | 3001 | 5708 | 677 | 143 / 271 | 3595 / 7038 |
| fa28_1 | tt | 85.1 / 170.2 | 1489 | 2931 | 360 | 182 / 368 | 1440 / 2826 |
| fa28_1 | ss | 85.1 / 170.2 | 2291 | 4512 | 555 | 145 / 295 | 2236 / 4396 |
| fa16_1 | tt | 80.1 / n/a | 1289 | n/a | n/a | 99 / n/a | 514 / n/a |
| fa16_1 | ss | 80.1 / n/a | 2133 | n/a | n/a | 79 / n/a | 918 / n/a |
| fa16_1 + sky130_fd_sc_hd__buf_1 every 4 bits | tt | n/a / 163.9 | n/a | 2700 | n/a | n/a / 216 | n/a / 1024 |
| fa16_1 + sky130_fd_sc_hd__buf_1 every 4 bits | ss | n/a / 163.9 | n/a | 4590 | n/a | n/a / 175 | n/a / 1944 |
<!-- chain table: end -->

## Against VDD

![delay, power and PDP against VDD at -40 C](m2/vdd_n40C.png)

![delay, power and PDP against VDD at 27 C](m2/vdd_027C.png)

![delay, power and PDP against VDD at 125 C](m2/vdd_125C.png)

