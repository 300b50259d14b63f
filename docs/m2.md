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
| fa16_1 PDP <= 0.6 x kit fa_1, correct at every sweep point | PDP 0.8738 fJ = 0.74 x fa_1's 1.178 fJ; FAIL at some point | no |
| fa28_1 worst delay within 5 % of kit fa_1 at no more area | delay 500.5 ps vs 558.0 ps (-10.3 %); area 21.27 vs 20.02 um^2 | no |

## Worst-case delay (ps)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (7077) | FAIL (6545) | FAIL (7913) | FAIL (7843) | FAIL (7341) | FAIL (7914) | FAIL (6454) | FAIL (7067) | FAIL (7587) | FAIL (6583) | FAIL (7514) | FAIL (3432) | FAIL (5738) |
| tt | -40 | 1.2 | 3103 | 3029 | 1499 | 959.2 | 793.9 | FAIL (2789) | 2813 | 3090 | 1524 | 1904 | 1596 | FAIL (639.0) | 564.7 |
| tt | -40 | 1.4 | 1315 | 1292 | 637.6 | 368.8 | 316.8 | FAIL (9423) | 1187 | 1305 | 633.3 | 747.8 | 788.4 | 1147 | 207.5 |
| tt | -40 | 1.6 | 802.2 | 797.1 | 387.5 | 220.1 | 193.7 | 2031 | 726.4 | 798.2 | 416.9 | 439.4 | 525.6 | 318.8 | 118.3 |
| tt | -40 | 1.8 | 580.0 | 583.1 | 281.4 | 160.8 | 145.7 | 633.5 | 528.6 | 580.3 | 318.1 | 318.0 | 408.2 | 224.2 | 85.18 |
| tt | 27 | 1.0 | 6024 | 5454 | 2946 | 1814 | 1384 | FAIL (5007) | 5044 | 5557 | 2799 | 3508 | 3152 | FAIL (1202) | 1057 |
| tt | 27 | 1.2 | 2023 | 1913 | 990.6 | 562.4 | 452.0 | FAIL (1774) | 1748 | 1927 | 983.5 | 1125 | 1250 | 3145 | 311.3 |
| tt | 27 | 1.4 | 1092 | 1057 | 535.4 | 298.4 | 249.0 | 4231 | 961.7 | 1059 | 582.7 | 592.1 | 749.1 | 642.4 | 157.7 |
| tt | 27 | 1.6 | 735.3 | 725.7 | 362.6 | 201.1 | 172.3 | 1102 | 654.4 | 719.6 | 416.3 | 418.5 | 534.2 | 287.9 | 102.7 |
| tt | 27 | 1.8 | 558.0 | 559.8 | 274.0 | 154.4 | 135.3 | 495.3 | 500.5 | 549.9 | 328.4 | 335.5 | 424.8 | 236.8 | 76.87 |
| tt | 125 | 1.0 | 2680 | 2502 | 1330 | 747.5 | 549.9 | FAIL (2169) | 2247 | 2486 | 1616 | 1660 | 2701 | 4752 | 385.1 |
| tt | 125 | 1.2 | 1377 | 1335 | 688.7 | 384.9 | 291.2 | 6198 | 1194 | 1318 | 838.0 | 848.4 | 1163 | 1196 | 194.2 |
| tt | 125 | 1.4 | 890.2 | 884.4 | 447.7 | 250.6 | 197.9 | 1707 | 786.2 | 865.8 | 561.5 | 571.6 | 747.4 | 438.4 | 122.5 |
| tt | 125 | 1.6 | 655.8 | 663.6 | 330.3 | 185.8 | 151.2 | 722.7 | 587.1 | 645.3 | 426.1 | 438.9 | 556.5 | 307.5 | 89.14 |
| tt | 125 | 1.8 | 526.3 | 539.2 | 263.4 | 149.7 | 124.9 | 478.6 | 474.8 | 520.9 | 347.8 | 363.4 | 450.6 | 260.2 | 69.15 |
| ss | 27 | 1.8 | 750.9 | 732.7 | 366.0 | 190.5 | 167.7 | 833.0 | 646.7 | 710.5 | 414.5 | 419.0 | 526.9 | 303.0 | 97.92 |
| ff | 27 | 1.8 | 432.7 | 444.7 | 216.5 | 130.1 | 116.4 | 388.0 | 399.5 | 437.9 | 266.8 | 274.8 | 335.2 | 188.7 | 62.38 |

## Average power (uW)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (0.3147) | FAIL (0.4063) | FAIL (0.4383) | FAIL (0.2327) | FAIL (0.2687) | FAIL (0.1658) | FAIL (0.3749) | FAIL (0.4053) | FAIL (0.4424) | FAIL (0.4055) | FAIL (1.021) | FAIL (0.1733) | FAIL (0.00001023) |
| tt | -40 | 1.2 | 0.8114 | 1.095 | 0.6949 | 0.4558 | 0.4422 | FAIL (0.4715) | 0.9467 | 1.097 | 0.7264 | 0.7971 | 1.601 | FAIL (0.4156) | 0.00004894 |
| tt | -40 | 1.4 | 1.150 | 1.553 | 0.9839 | 0.6541 | 0.6315 | FAIL (0.8072) | 1.342 | 1.552 | 1.052 | 1.145 | 2.321 | 0.8782 | 0.00008479 |
| tt | -40 | 1.6 | 1.554 | 2.093 | 1.315 | 0.8767 | 0.8464 | 1.315 | 1.812 | 2.092 | 1.429 | 1.540 | 3.135 | 1.196 | 0.0001948 |
| tt | -40 | 1.8 | 2.023 | 2.728 | 1.699 | 1.153 | 1.110 | 1.694 | 2.358 | 2.723 | 1.854 | 1.979 | 4.051 | 1.548 | 0.0002546 |
| tt | 27 | 1.0 | 0.5584 | 0.7559 | 0.4787 | 0.3216 | 0.3055 | FAIL (0.3319) | 0.6518 | 0.7559 | 0.5267 | 0.5918 | 1.216 | FAIL (0.2104) | 0.00002562 |
| tt | 27 | 1.2 | 0.8450 | 1.143 | 0.7224 | 0.4905 | 0.4669 | FAIL (0.5258) | 0.9864 | 1.142 | 0.8063 | 0.8917 | 1.847 | 0.6705 | 0.00005915 |
| tt | 27 | 1.4 | 1.194 | 1.613 | 1.014 | 0.6922 | 0.6593 | 1.030 | 1.395 | 1.611 | 1.141 | 1.247 | 2.596 | 0.9572 | 0.00003985 |
| tt | 27 | 1.6 | 1.612 | 2.178 | 1.357 | 0.9257 | 0.8819 | 1.375 | 1.881 | 2.171 | 1.527 | 1.651 | 3.422 | 1.288 | 0.0001519 |
| tt | 27 | 1.8 | 2.110 | 2.873 | 1.750 | 1.207 | 1.150 | 1.764 | 2.454 | 2.845 | 1.967 | 2.107 | 4.360 | 1.647 | 0.0002177 |
| tt | 125 | 1.0 | 0.6021 | 0.8178 | 0.5126 | 0.3620 | 0.3352 | FAIL (0.3999) | 0.7047 | 0.8148 | 0.6607 | 0.7563 | 1.856 | 0.5402 | 0.00003994 |
| tt | 125 | 1.2 | 0.9033 | 1.227 | 0.7634 | 0.5391 | 0.5019 | 0.8197 | 1.057 | 1.221 | 0.9315 | 1.033 | 2.268 | 0.7843 | 0.00006582 |
| tt | 125 | 1.4 | 1.276 | 1.741 | 1.067 | 0.7505 | 0.7007 | 1.120 | 1.489 | 1.724 | 1.271 | 1.389 | 2.965 | 1.078 | 0.00008788 |
| tt | 125 | 1.6 | 1.734 | 2.395 | 1.431 | 0.9954 | 0.9331 | 1.474 | 2.009 | 2.346 | 1.673 | 1.811 | 3.794 | 1.426 | 0.00009826 |
| tt | 125 | 1.8 | 2.299 | 3.244 | 1.858 | 1.287 | 1.208 | 1.883 | 2.632 | 3.116 | 2.136 | 2.301 | 4.735 | 1.813 | 0.0001458 |
| ss | 27 | 1.8 | 2.060 | 2.785 | 1.734 | 1.192 | 1.136 | 1.739 | 2.405 | 2.773 | 1.930 | 2.084 | 4.294 | 1.653 | 0.0001984 |
| ff | 27 | 1.8 | 2.194 | 3.036 | 1.796 | 1.200 | 1.141 | 1.789 | 2.531 | 2.968 | 2.018 | 2.139 | 4.269 | 1.646 | 0.0002741 |

## PDP (fJ)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (2.227) | FAIL (2.659) | FAIL (3.468) | FAIL (1.825) | FAIL (1.972) | FAIL (1.312) | FAIL (2.420) | FAIL (2.864) | FAIL (3.356) | FAIL (2.669) | FAIL (7.669) | FAIL (0.5948) | FAIL (0.00005873) |
| tt | -40 | 1.2 | 2.518 | 3.318 | 1.042 | 0.4372 | 0.3511 | FAIL (1.315) | 2.664 | 3.391 | 1.107 | 1.518 | 2.555 | FAIL (0.2656) | 0.00002764 |
| tt | -40 | 1.4 | 1.513 | 2.006 | 0.6273 | 0.2412 | 0.2001 | FAIL (7.606) | 1.593 | 2.025 | 0.6662 | 0.8561 | 1.830 | 1.007 | 0.00001760 |
| tt | -40 | 1.6 | 1.247 | 1.668 | 0.5096 | 0.1930 | 0.1640 | 2.671 | 1.316 | 1.670 | 0.5956 | 0.6767 | 1.648 | 0.3813 | 0.00002304 |
| tt | -40 | 1.8 | 1.173 | 1.591 | 0.4782 | 0.1854 | 0.1617 | 1.073 | 1.246 | 1.580 | 0.5897 | 0.6295 | 1.654 | 0.3469 | 0.00002169 |
| tt | 27 | 1.0 | 3.364 | 4.122 | 1.410 | 0.5833 | 0.4227 | FAIL (1.662) | 3.288 | 4.200 | 1.474 | 2.076 | 3.834 | FAIL (0.2529) | 0.00002707 |
| tt | 27 | 1.2 | 1.710 | 2.186 | 0.7156 | 0.2759 | 0.2111 | FAIL (0.9329) | 1.725 | 2.200 | 0.7930 | 1.003 | 2.308 | 2.109 | 0.00001841 |
| tt | 27 | 1.4 | 1.304 | 1.706 | 0.5429 | 0.2066 | 0.1642 | 4.360 | 1.342 | 1.706 | 0.6651 | 0.7381 | 1.945 | 0.6149 | 0.000006286 |
| tt | 27 | 1.6 | 1.185 | 1.581 | 0.4918 | 0.1862 | 0.1520 | 1.515 | 1.231 | 1.562 | 0.6358 | 0.6910 | 1.828 | 0.3708 | 0.00001559 |
| tt | 27 | 1.8 | 1.178 | 1.609 | 0.4795 | 0.1863 | 0.1556 | 0.8738 | 1.228 | 1.564 | 0.6460 | 0.7070 | 1.852 | 0.3901 | 0.00001673 |
| tt | 125 | 1.0 | 1.614 | 2.046 | 0.6816 | 0.2706 | 0.1843 | FAIL (0.8675) | 1.583 | 2.025 | 1.068 | 1.256 | 5.014 | 2.567 | 0.00001538 |
| tt | 125 | 1.2 | 1.244 | 1.639 | 0.5257 | 0.2075 | 0.1461 | 5.080 | 1.262 | 1.609 | 0.7805 | 0.8761 | 2.637 | 0.9381 | 0.00001278 |
| tt | 125 | 1.4 | 1.136 | 1.540 | 0.4777 | 0.1880 | 0.1387 | 1.911 | 1.171 | 1.493 | 0.7138 | 0.7938 | 2.216 | 0.4725 | 0.00001077 |
| tt | 125 | 1.6 | 1.137 | 1.589 | 0.4725 | 0.1850 | 0.1411 | 1.065 | 1.180 | 1.514 | 0.7127 | 0.7949 | 2.111 | 0.4386 | 0.000008759 |
| tt | 125 | 1.8 | 1.210 | 1.749 | 0.4894 | 0.1926 | 0.1509 | 0.9011 | 1.250 | 1.623 | 0.7429 | 0.8363 | 2.133 | 0.4718 | 0.00001008 |
| ss | 27 | 1.8 | 1.547 | 2.041 | 0.6348 | 0.2270 | 0.1906 | 1.449 | 1.555 | 1.970 | 0.8001 | 0.8729 | 2.262 | 0.5008 | 0.00001943 |
| ff | 27 | 1.8 | 0.9491 | 1.350 | 0.3888 | 0.1562 | 0.1328 | 0.6941 | 1.011 | 1.300 | 0.5384 | 0.5878 | 1.431 | 0.3106 | 0.00001710 |

## At tt 1.8 V 27 C, with area and transistor count

| cell | power (uW) | worst delay (ps) | PDP (fJ) | area (um^2) | transistors | status |
|---|---|---|---|---|---|---|
| fa_1 (kit) | 2.110 | 558.0 | 1.178 | 20.02 | 28 | ok |
| fa_2 (kit) | 2.873 | 559.8 | 1.609 | 22.52 | 32 | ok |
| ha_1 (kit) | 1.750 | 274.0 | 0.4795 | 12.51 | 14 | ok |
| xor2_1 (kit) | 1.207 | 154.4 | 0.1863 | 8.758 | 10 | ok |
| xnor2_1 (kit) | 1.150 | 135.3 | 0.1556 | 8.758 | 10 | ok |
| fa16_1 | 1.764 | 495.3 | 0.8738 | 17.52 | 15 | ok |
| fa28_1 | 2.454 | 500.5 | 1.228 | 21.27 | 30 | ok |
| fa28_2 | 2.845 | 549.9 | 1.564 | 22.52 | 32 | ok |
| ha_1 | 1.967 | 328.4 | 0.6460 | 13.76 | 12 | ok |
| xnx8_1 | 2.107 | 335.5 | 0.7070 | 11.26 | 9 | ok |
| xnx2_1 | 4.360 | 424.8 | 1.852 | 17.52 | 14 | ok |
| cplsum_1 | 1.647 | 236.8 | 0.3901 | 13.76 | 7 | ok |
| tgmaj_1 | 0.0002177 | 76.87 | 0.00001673 | 6.256 | 4 | ok |

Beside it, as context only, the seed's Table 1: **0.18 um CMOS, HSPICE**, 1.8 V, 50 MHz, room temperature (seed 000). Not SKY130 and not comparable number for number: another process, simulator and testbench sizing.

| adder (seed 000, 0.18 um HSPICE) | power (uW) | delay (ps) | PDP (fJ) | transistors |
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
- fa16_1: transition 47 (A/B/CIN=100 -> A/B/CIN=110) B -> COUT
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
- fa16_1 at tt_n40C_1v00: FAIL transition 1 (A/B/CIN=000 -> A/B/CIN=001): SUM at 0.636 V at the end of the slot; expected 1 (and 88 more)
- fa16_1 at tt_n40C_1v20: FAIL transition 33 (A/B/CIN=010 -> A/B/CIN=110): COUT did not rise through 50 % (and 27 more)
- fa16_1 at tt_n40C_1v40: FAIL transition 33 (A/B/CIN=010 -> A/B/CIN=110): COUT did not rise through 50 % (and 16 more)
- fa16_1 at tt_027C_1v00: FAIL transition 33 (A/B/CIN=010 -> A/B/CIN=110): COUT did not rise through 50 % (and 29 more)
- fa16_1 at tt_027C_1v20: FAIL transition 33 (A/B/CIN=010 -> A/B/CIN=110): COUT did not rise through 50 % (and 24 more)
- fa16_1 at tt_125C_1v00: FAIL transition 33 (A/B/CIN=010 -> A/B/CIN=110): COUT did not rise through 50 % (and 25 more)
- fa28_1 at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 104 more)
- fa28_2 at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 105 more)
- ha_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): SUM at 0.663 V at the end of the slot; expected 1 (and 14 more)
- xnx8_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X at 0.698 V at the end of the slot; expected 1 (and 11 more)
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
- timestep fa16_1: 20.00 ps -> 495.3 ps, 10.00 ps -> 496.2 ps; halving changes the worst delay by 0.163 %; sweep step 20.00 ps
- timestep fa28_1: 20.00 ps -> 500.5 ps, 10.00 ps -> 500.0 ps; halving changes the worst delay by 0.105 %; sweep step 20.00 ps
- timestep fa28_2: 20.00 ps -> 549.9 ps, 10.00 ps -> 549.4 ps; halving changes the worst delay by 0.105 %; sweep step 20.00 ps
- timestep ha_1: 20.00 ps -> 328.4 ps, 10.00 ps -> 329.6 ps; halving changes the worst delay by 0.347 %; sweep step 20.00 ps
- timestep xnx8_1: 20.00 ps -> 335.5 ps, 10.00 ps -> 335.5 ps; halving changes the worst delay by 0.011 %; sweep step 20.00 ps
- timestep xnx2_1: 20.00 ps -> 424.8 ps, 10.00 ps -> 422.7 ps; halving changes the worst delay by 0.499 %; sweep step 20.00 ps
- timestep cplsum_1: 20.00 ps -> 236.8 ps, 10.00 ps -> 236.5 ps; halving changes the worst delay by 0.104 %; sweep step 20.00 ps
- timestep tgmaj_1: 20.00 ps -> 76.87 ps, 10.00 ps -> 77.36 ps; halving changes the worst delay by 0.631 %; sweep step 20.00 ps

## Ripple-carry chains (4 and 8 bits, routed by OpenROAD)

Each full adder in 4- and 8-bit ripple-carry chains, placed and routed, signed off and simulated after routing (blocks/chains/, `make chains`). How it is run, OpenSTA against the simulation and the times: [m2_chains.md](m2_chains.md). "CIN->COUT" is the slower edge of the post-route (RC) simulation; per bit = (8-bit - 4-bit) / 4; area is the cells' area.

<!-- chain table: begin (blocks/chains/table.py) -->
| cell | corner | area 4 / 8 bits (um^2, cells) | CIN->COUT 4 bits (ps) | CIN->COUT 8 bits (ps) | per bit (ps) | energy per addition 4 / 8 bits (fJ) | OpenSTA CIN->COUT 4 / 8 bits (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | tt | 80.1 / 160.2 | 1756 | 3553 | 449 | 175 / 355 | 1580 / 3162 |
| sky130_fd_sc_hd__fa_1 | ss | 80.1 / 160.2 | 2883 | 5838 | 739 | 139 / 281 | 3517 / 7061 |
| fa28_1 | tt | 85.1 / 170.2 | 1479 | 2984 | 376 | 166 / 373 | 1407 / 2824 |
| fa28_1 | ss | 85.1 / 170.2 | 2273 | 4602 | 582 | 133 / 299 | 2184 / 4395 |
<!-- chain table: end -->

## Against VDD

![delay, power and PDP against VDD at -40 C](m2/vdd_n40C.png)

![delay, power and PDP against VDD at 27 C](m2/vdd_027C.png)

![delay, power and PDP against VDD at 125 C](m2/vdd_125C.png)

