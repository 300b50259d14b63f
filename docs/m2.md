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
| fa16_1 PDP <= 0.6 x kit fa_1, correct at every sweep point | not measured (fa16_1 or kit fa_1 missing or FAIL at this point) | - |
| fa28_1 worst delay within 5 % of kit fa_1 at no more area | not measured (fa28_1 or kit fa_1 missing or FAIL at this point) | - |

## Worst-case delay (ps)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (7077) | FAIL (6545) | FAIL (7913) | FAIL (7843) | FAIL (7341) | FAIL (7636) | FAIL (8204) | FAIL (5698) |
| tt | -40 | 1.2 | 3103 | 3029 | 1499 | 959.2 | 793.9 | 1615 | 1251 | 562.2 |
| tt | -40 | 1.4 | 1315 | 1292 | 637.6 | 368.8 | 316.8 | 797.4 | 503.3 | 206.7 |
| tt | -40 | 1.6 | 802.2 | 797.1 | 387.5 | 220.1 | 193.7 | 531.9 | 304.2 | 117.8 |
| tt | -40 | 1.8 | 580.0 | 583.1 | 281.4 | 160.8 | 145.7 | 412.9 | 215.9 | 84.89 |
| tt | 27 | 1.0 | 6024 | 5454 | 2946 | 1814 | 1384 | 3186 | 2310 | 1055 |
| tt | 27 | 1.2 | 2023 | 1913 | 990.6 | 562.4 | 452.0 | 1263 | 761.2 | 311.0 |
| tt | 27 | 1.4 | 1092 | 1057 | 535.4 | 298.4 | 249.0 | 757.1 | 406.9 | 157.7 |
| tt | 27 | 1.6 | 735.3 | 725.7 | 362.6 | 201.1 | 172.3 | 540.1 | 270.3 | 102.7 |
| tt | 27 | 1.8 | 558.0 | 559.8 | 274.0 | 154.4 | 135.3 | 429.7 | 204.6 | 76.99 |
| tt | 125 | 1.0 | 2680 | 2502 | 1330 | 747.5 | 549.9 | 2726 | 988.6 | 387.2 |
| tt | 125 | 1.2 | 1377 | 1335 | 688.7 | 384.9 | 291.2 | 1174 | 512.0 | 195.1 |
| tt | 125 | 1.4 | 890.2 | 884.4 | 447.7 | 250.6 | 197.9 | 754.7 | 329.5 | 123.0 |
| tt | 125 | 1.6 | 655.8 | 663.6 | 330.3 | 185.8 | 151.2 | 562.4 | 243.2 | 89.62 |
| tt | 125 | 1.8 | 526.3 | 539.2 | 263.4 | 149.7 | 124.9 | 455.3 | 193.9 | 69.44 |
| ss | 27 | 1.8 | 750.9 | 732.7 | 366.0 | 190.5 | 167.7 | 532.9 | 263.1 | 97.97 |
| ff | 27 | 1.8 | 432.7 | 444.7 | 216.5 | 130.1 | 116.4 | 339.1 | 163.2 | 62.29 |

## Average power (uW)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (0.3147) | FAIL (0.4063) | FAIL (0.4383) | FAIL (0.2327) | FAIL (0.2687) | FAIL (1.040) | FAIL (0.1973) | FAIL (0.000008722) |
| tt | -40 | 1.2 | 0.8114 | 1.095 | 0.6949 | 0.4558 | 0.4422 | 1.631 | 0.3167 | 0.00004474 |
| tt | -40 | 1.4 | 1.150 | 1.553 | 0.9839 | 0.6541 | 0.6315 | 2.357 | 0.4450 | 0.00007620 |
| tt | -40 | 1.6 | 1.554 | 2.093 | 1.315 | 0.8767 | 0.8464 | 3.178 | 0.5940 | 0.0001883 |
| tt | -40 | 1.8 | 2.023 | 2.728 | 1.699 | 1.153 | 1.110 | 4.101 | 0.7618 | 0.0002562 |
| tt | 27 | 1.0 | 0.5584 | 0.7559 | 0.4787 | 0.3216 | 0.3055 | 1.247 | 0.2203 | 0.00002393 |
| tt | 27 | 1.2 | 0.8450 | 1.143 | 0.7224 | 0.4905 | 0.4669 | 1.883 | 0.3292 | 0.00005474 |
| tt | 27 | 1.4 | 1.194 | 1.613 | 1.014 | 0.6922 | 0.6593 | 2.637 | 0.4594 | 0.00003185 |
| tt | 27 | 1.6 | 1.612 | 2.178 | 1.357 | 0.9257 | 0.8819 | 3.467 | 0.6105 | 0.0001448 |
| tt | 27 | 1.8 | 2.110 | 2.873 | 1.750 | 1.207 | 1.150 | 4.414 | 0.7833 | 0.0002134 |
| tt | 125 | 1.0 | 0.6021 | 0.8178 | 0.5126 | 0.3620 | 0.3352 | 1.919 | 0.2349 | 0.00003843 |
| tt | 125 | 1.2 | 0.9033 | 1.227 | 0.7634 | 0.5391 | 0.5019 | 2.311 | 0.3467 | 0.00006359 |
| tt | 125 | 1.4 | 1.276 | 1.741 | 1.067 | 0.7505 | 0.7007 | 3.010 | 0.4806 | 0.00008917 |
| tt | 125 | 1.6 | 1.734 | 2.395 | 1.431 | 0.9954 | 0.9331 | 3.843 | 0.6380 | 0.00009648 |
| tt | 125 | 1.8 | 2.299 | 3.244 | 1.858 | 1.287 | 1.208 | 4.790 | 0.8202 | 0.0001492 |
| ss | 27 | 1.8 | 2.060 | 2.785 | 1.734 | 1.192 | 1.136 | 4.347 | 0.7801 | 0.0001899 |
| ff | 27 | 1.8 | 2.194 | 3.036 | 1.796 | 1.200 | 1.141 | 4.316 | 0.7889 | 0.0002690 |

## PDP (fJ)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (2.227) | FAIL (2.659) | FAIL (3.468) | FAIL (1.825) | FAIL (1.972) | FAIL (7.940) | FAIL (1.618) | FAIL (0.00004970) |
| tt | -40 | 1.2 | 2.518 | 3.318 | 1.042 | 0.4372 | 0.3511 | 2.634 | 0.3963 | 0.00002515 |
| tt | -40 | 1.4 | 1.513 | 2.006 | 0.6273 | 0.2412 | 0.2001 | 1.879 | 0.2240 | 0.00001575 |
| tt | -40 | 1.6 | 1.247 | 1.668 | 0.5096 | 0.1930 | 0.1640 | 1.690 | 0.1807 | 0.00002219 |
| tt | -40 | 1.8 | 1.173 | 1.591 | 0.4782 | 0.1854 | 0.1617 | 1.693 | 0.1645 | 0.00002174 |
| tt | 27 | 1.0 | 3.364 | 4.122 | 1.410 | 0.5833 | 0.4227 | 3.973 | 0.5090 | 0.00002526 |
| tt | 27 | 1.2 | 1.710 | 2.186 | 0.7156 | 0.2759 | 0.2111 | 2.377 | 0.2506 | 0.00001702 |
| tt | 27 | 1.4 | 1.304 | 1.706 | 0.5429 | 0.2066 | 0.1642 | 1.997 | 0.1869 | 0.000005020 |
| tt | 27 | 1.6 | 1.185 | 1.581 | 0.4918 | 0.1862 | 0.1520 | 1.873 | 0.1650 | 0.00001487 |
| tt | 27 | 1.8 | 1.178 | 1.609 | 0.4795 | 0.1863 | 0.1556 | 1.897 | 0.1603 | 0.00001643 |
| tt | 125 | 1.0 | 1.614 | 2.046 | 0.6816 | 0.2706 | 0.1843 | 5.231 | 0.2322 | 0.00001488 |
| tt | 125 | 1.2 | 1.244 | 1.639 | 0.5257 | 0.2075 | 0.1461 | 2.712 | 0.1775 | 0.00001240 |
| tt | 125 | 1.4 | 1.136 | 1.540 | 0.4777 | 0.1880 | 0.1387 | 2.271 | 0.1583 | 0.00001097 |
| tt | 125 | 1.6 | 1.137 | 1.589 | 0.4725 | 0.1850 | 0.1411 | 2.161 | 0.1551 | 0.000008646 |
| tt | 125 | 1.8 | 1.210 | 1.749 | 0.4894 | 0.1926 | 0.1509 | 2.181 | 0.1590 | 0.00001036 |
| ss | 27 | 1.8 | 1.547 | 2.041 | 0.6348 | 0.2270 | 0.1906 | 2.317 | 0.2053 | 0.00001861 |
| ff | 27 | 1.8 | 0.9491 | 1.350 | 0.3888 | 0.1562 | 0.1328 | 1.463 | 0.1287 | 0.00001675 |

## At tt 1.8 V 27 C, with area and transistor count

| cell | power (uW) | worst delay (ps) | PDP (fJ) | area (um^2) | transistors | status |
|---|---|---|---|---|---|---|
| fa_1 (kit) | 2.110 | 558.0 | 1.178 | 20.02 | 28 | ok |
| fa_2 (kit) | 2.873 | 559.8 | 1.609 | 22.52 | 32 | ok |
| ha_1 (kit) | 1.750 | 274.0 | 0.4795 | 12.51 | 14 | ok |
| xor2_1 (kit) | 1.207 | 154.4 | 0.1863 | 8.758 | 10 | ok |
| xnor2_1 (kit) | 1.150 | 135.3 | 0.1556 | 8.758 | 10 | ok |
| xnx2_1 | 4.414 | 429.7 | 1.897 | 17.52 | 14 | ok |
| cplsum_1 | 0.7833 | 204.6 | 0.1603 | 8.758 | 8 | ok |
| tgmaj_1 | 0.0002134 | 76.99 | 0.00001643 | 6.256 | 4 | ok |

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
- xnx2_1: transition 6 (A/B=11 -> A/B=01) A -> X
- cplsum_1: transition 2 (CIN/H=01 -> CIN/H=00) HN -> S
- tgmaj_1: transition 5 (A/CIN/H=000 -> A/CIN/H=011) H -> COUT

## Failures

- fa_1 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 103 more)
- fa_2 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B/CIN=001 -> A/B/CIN=000): SUM did not fall through 50 % (and 104 more)
- ha_1 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B=01 -> A/B=00): SUM did not fall through 50 % (and 5 more)
- xor2_1 (kit) at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X did not rise through 50 % (and 7 more)
- xnor2_1 (kit) at tt_n40C_1v00: FAIL transition 2 (A/B=01 -> A/B=00): Y at 0.603 V at the end of the slot; expected 1 (and 1 more)
- xnx2_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X at 0.508 V at the end of the slot; expected 1 (and 10 more)
- cplsum_1 at tt_n40C_1v00: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 5 more)
- tgmaj_1 at tt_n40C_1v00: FAIL transition 5 (A/CIN/H=000 -> A/CIN/H=011): COUT at 0.754 V at the end of the slot; expected 1 (and 9 more)

## Timestep check (tt 1.8 V 27 C, once per cell)

- timestep fa_1 (kit): 20.00 ps -> 558.0 ps, 10.00 ps -> 558.3 ps; halving changes the worst delay by 0.045 %; sweep step 20.00 ps
- timestep fa_2 (kit): 20.00 ps -> 559.8 ps, 10.00 ps -> 559.5 ps; halving changes the worst delay by 0.054 %; sweep step 20.00 ps
- timestep ha_1 (kit): 20.00 ps -> 274.0 ps, 10.00 ps -> 274.8 ps; halving changes the worst delay by 0.308 %; sweep step 20.00 ps
- timestep xor2_1 (kit): 20.00 ps -> 154.4 ps, 10.00 ps -> 154.3 ps; halving changes the worst delay by 0.041 %; sweep step 20.00 ps
- timestep xnor2_1 (kit): 20.00 ps -> 135.3 ps, 10.00 ps -> 135.5 ps; halving changes the worst delay by 0.125 %; sweep step 20.00 ps
- timestep xnx2_1: 20.00 ps -> 429.7 ps, 10.00 ps -> 427.5 ps; halving changes the worst delay by 0.507 %; sweep step 20.00 ps
- timestep cplsum_1: 20.00 ps -> 204.6 ps, 10.00 ps -> 204.0 ps; halving changes the worst delay by 0.291 %; sweep step 20.00 ps
- timestep tgmaj_1: 20.00 ps -> 76.99 ps, 10.00 ps -> 77.47 ps; halving changes the worst delay by 0.614 %; sweep step 20.00 ps

## Against VDD

![delay, power and PDP against VDD at -40 C](m2/vdd_n40C.png)

![delay, power and PDP against VDD at 27 C](m2/vdd_027C.png)

![delay, power and PDP against VDD at 125 C](m2/vdd_125C.png)

