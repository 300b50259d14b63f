# M2: our adders beside the kit's on SKY130, both extracted

Written by `make adders` (`gatelabs adders`, src/adderbench/); do not edit. Every number: [m2/sweep.csv](m2/sweep.csv).

Run: `gatelabs adders sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1 fa16_1 fa28_1 fa28_2 ha_1 xnx8_1 xnx2_1 cplsum_1 tgmaj_1 --jobs 2 --out docs/m2 --report docs/m2.md` (what `make adders` runs), commit 634247d, started 2026-12-18 13:26 UTC, 1160 s wall

## Bench

- Every cell Magic-extracted from its GDS with R and C (`extresist`, `cthresh 0`): ours from the generated GDS, the kit's read from the kit GDS.
- Each input: ideal PWL source (10 ps edges) -> two kit `inv_1` in series -> the cell pin. Each output: two kit `inv_1` in series as its load.
- Four sources at the same voltage: the cell alone (its supply power is the cell's), the driver chains into the cell pins, a reference copy of those chains (below), and the loads.
- Pattern: every ordered pair of input vectors (56 transitions for three inputs, 12 for two), one vector per 10 ns slot.
- Worst delay: the largest 50 %-to-50 % delay from a switching cell input pin to an output pin over every transition that switches an output.
- Average power, two figures, each an energy over the transition slots divided by their time: **supply only**, the cell supply's energy alone; **total**, that plus the energy the cell draws through its input pins. PDP: the worst delay times each; the goals use the total.
- Input energy: the driver chains into the cell pins sit on one supply; a copy of every chain, driven by the same ideal source, sits on another with its end left open (the reference load). The input energy is the first supply's energy less the second's: the charge the pins take, the short-circuit energy a pin's slower edge costs its driver, and the charge a pin passes on through a transmission gate to an output and its load (tgmaj_1's COUT is charged from A or CIN, so its drivers pay for it, and that is in the total). Left out, for every cell alike: the drivers' energy into open ends, and the loads' own supply (as before). Chosen over each input's charge times VDD, which needs a rule for charge a pin hands back to its driver (sunk to ground, paid by no driver supply) and misses the driver's short-circuit part; the difference of the two supplies needs neither. Applied the same way to our cells and the kit's.
- FAIL: an output on the wrong side of 20 % / 80 % of VDD at the end of any slot, an expected output edge missing, or a simulation that did not finish; the reason is kept in the CSV.
- A cell that passes inputs through transmission gates shows little supply-only power: its energy is in the input column and the total. tgmaj_1's VPWR biases only its p devices' well, so its supply-only figure is leakage and junction displacement currents, near zero, its sign and size following the time step.
- Sweep: VDD 1.0-1.8 V x -40/27/125 C at tt, plus ss and ff at 1.8 V 27 C. Models: the kit's combined models, as the Liberty flow includes them.

## Goals (tt 1.8 V 27 C)

| goal | measured | met |
|---|---|---|
| fa16_1 PDP <= 0.6 x kit fa_1 (total: supply + inputs), correct at every sweep point | total PDP 2.253 fJ = 0.92 x fa_1's 2.450 fJ (supply only: 0.9771 fJ = 0.83 x fa_1's 1.178 fJ); FAIL at some point | no |
| fa28_1 worst delay within 5 % of kit fa_1 at no more area | delay 504.2 ps vs 558.0 ps (-9.6 %); area 21.27 vs 20.02 um^2 | no |

Area against the kit's sites for the same function (fa16_1 <= 16, fa28_1 <= 16, fa28_2 <= 18, ha_1 <= 10, xnx8_1 <= 7), each miss with its cause, and the devices each cell needed to switch at ss -40 C: [docs/m2_cells.md](m2_cells.md).

## Worst-case delay (ps)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (7077) | FAIL (6542) | FAIL (7913) | FAIL (7844) | FAIL (7341) | FAIL (7424) | FAIL (6488) | FAIL (6837) | FAIL (6542) | FAIL (7728) | FAIL (7514) | FAIL (4001) | FAIL (5738) |
| tt | -40 | 1.2 | 3103 | 3029 | 1499 | 959.2 | 793.9 | 2916 | 2829 | 2906 | 1500 | 1732 | 1596 | FAIL (737.0) | 564.7 |
| tt | -40 | 1.4 | 1315 | 1292 | 637.6 | 368.8 | 316.8 | 1200 | 1194 | 1233 | 624.7 | 683.8 | 788.4 | 1269 | 207.5 |
| tt | -40 | 1.6 | 802.2 | 797.1 | 387.5 | 220.4 | 193.7 | 724.9 | 731.2 | 755.9 | 413.8 | 403.5 | 525.6 | 349.8 | 118.4 |
| tt | -40 | 1.8 | 580.0 | 583.1 | 281.4 | 160.8 | 145.7 | 522.9 | 532.5 | 550.3 | 317.1 | 303.6 | 408.2 | 249.2 | 85.18 |
| tt | 27 | 1.0 | 6021 | 5451 | 2943 | 1814 | 1384 | 5264 | 5072 | 5221 | 2757 | 3192 | 3152 | FAIL (1372) | 1057 |
| tt | 27 | 1.2 | 2023 | 1913 | 990.6 | 562.4 | 452.0 | 1774 | 1761 | 1820 | 970.8 | 1029 | 1250 | 3482 | 311.3 |
| tt | 27 | 1.4 | 1092 | 1057 | 535.4 | 298.4 | 249.0 | 957.6 | 968.7 | 1003 | 577.5 | 546.6 | 749.1 | 707.7 | 157.7 |
| tt | 27 | 1.6 | 735.3 | 725.7 | 362.6 | 201.1 | 172.3 | 640.0 | 658.8 | 682.7 | 413.6 | 398.7 | 534.2 | 318.1 | 102.7 |
| tt | 27 | 1.8 | 558.0 | 559.8 | 274.0 | 154.4 | 135.4 | 478.4 | 504.2 | 522.2 | 327.8 | 320.3 | 424.8 | 262.1 | 76.87 |
| tt | 125 | 1.0 | 2680 | 2502 | 1330 | 747.5 | 549.9 | 2242 | 2265 | 2355 | 1600 | 1565 | 2701 | 5238 | 385.1 |
| tt | 125 | 1.2 | 1377 | 1335 | 688.7 | 384.9 | 291.2 | 1174 | 1203 | 1254 | 831.0 | 803.4 | 1163 | 1313 | 194.2 |
| tt | 125 | 1.4 | 890.2 | 884.4 | 447.7 | 250.6 | 197.9 | 758.8 | 792.0 | 828.3 | 557.9 | 542.9 | 747.4 | 480.3 | 122.5 |
| tt | 125 | 1.6 | 655.8 | 663.6 | 330.3 | 185.8 | 151.2 | 550.0 | 591.8 | 618.4 | 424.2 | 417.8 | 556.5 | 338.8 | 89.14 |
| tt | 125 | 1.8 | 526.3 | 539.2 | 263.4 | 149.7 | 124.9 | 429.2 | 478.7 | 499.8 | 347.5 | 346.4 | 450.6 | 286.5 | 69.15 |
| ss | 27 | 1.8 | 750.9 | 732.7 | 366.0 | 190.5 | 167.7 | 626.4 | 651.3 | 674.5 | 411.5 | 399.3 | 526.9 | 334.0 | 97.92 |
| ff | 27 | 1.8 | 432.7 | 444.7 | 216.5 | 130.1 | 116.4 | 372.2 | 401.9 | 418.4 | 266.1 | 262.5 | 335.2 | 209.6 | 62.38 |

## Average power, cell supply only (uW)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (0.3146) | FAIL (0.4063) | FAIL (0.4383) | FAIL (0.2327) | FAIL (0.2687) | FAIL (0.3434) | FAIL (0.3722) | FAIL (0.4027) | FAIL (0.4326) | FAIL (0.3924) | FAIL (1.020) | FAIL (0.1852) | FAIL (0.000006152) |
| tt | -40 | 1.2 | 0.8114 | 1.095 | 0.6950 | 0.4558 | 0.4422 | 0.8066 | 0.9436 | 1.054 | 0.7073 | 0.7516 | 1.601 | FAIL (0.4536) | 0.00004694 |
| tt | -40 | 1.4 | 1.150 | 1.553 | 0.9839 | 0.6541 | 0.6315 | 1.142 | 1.336 | 1.495 | 1.025 | 1.081 | 2.321 | 0.9764 | 0.0001062 |
| tt | -40 | 1.6 | 1.554 | 2.093 | 1.315 | 0.8768 | 0.8465 | 1.527 | 1.803 | 2.017 | 1.394 | 1.457 | 3.137 | 1.333 | 0.0001898 |
| tt | -40 | 1.8 | 2.023 | 2.728 | 1.699 | 1.153 | 1.110 | 1.959 | 2.346 | 2.624 | 1.807 | 1.873 | 4.051 | 1.732 | 0.0002791 |
| tt | 27 | 1.0 | 0.5584 | 0.7558 | 0.4787 | 0.3216 | 0.3055 | 0.5719 | 0.6496 | 0.7275 | 0.5133 | 0.5576 | 1.216 | FAIL (0.2248) | 0.00002444 |
| tt | 27 | 1.2 | 0.8451 | 1.143 | 0.7224 | 0.4905 | 0.4669 | 0.8602 | 0.9822 | 1.101 | 0.7860 | 0.8414 | 1.847 | 0.7426 | 0.00005951 |
| tt | 27 | 1.4 | 1.194 | 1.613 | 1.014 | 0.6922 | 0.6593 | 1.202 | 1.389 | 1.554 | 1.114 | 1.179 | 2.596 | 1.064 | 0.00007016 |
| tt | 27 | 1.6 | 1.612 | 2.178 | 1.357 | 0.9257 | 0.8819 | 1.595 | 1.872 | 2.094 | 1.491 | 1.563 | 3.421 | 1.436 | 0.0001476 |
| tt | 27 | 1.8 | 2.111 | 2.873 | 1.750 | 1.207 | 1.150 | 2.042 | 2.442 | 2.741 | 1.919 | 1.996 | 4.360 | 1.844 | 0.0002158 |
| tt | 125 | 1.0 | 0.6021 | 0.8178 | 0.5126 | 0.3620 | 0.3352 | 0.6629 | 0.7014 | 0.7871 | 0.6459 | 0.7136 | 1.856 | 0.5942 | 0.00003856 |
| tt | 125 | 1.2 | 0.9033 | 1.227 | 0.7634 | 0.5391 | 0.5019 | 0.9513 | 1.052 | 1.179 | 0.9099 | 0.9764 | 2.268 | 0.8690 | 0.00006540 |
| tt | 125 | 1.4 | 1.276 | 1.741 | 1.067 | 0.7505 | 0.7007 | 1.301 | 1.482 | 1.664 | 1.242 | 1.315 | 2.965 | 1.200 | 0.00009994 |
| tt | 125 | 1.6 | 1.734 | 2.395 | 1.431 | 0.9954 | 0.9330 | 1.712 | 2.000 | 2.262 | 1.635 | 1.717 | 3.794 | 1.591 | 0.00009708 |
| tt | 125 | 1.8 | 2.299 | 3.244 | 1.858 | 1.287 | 1.208 | 2.189 | 2.621 | 3.003 | 2.087 | 2.184 | 4.735 | 2.025 | 0.0001410 |
| ss | 27 | 1.8 | 2.060 | 2.785 | 1.734 | 1.192 | 1.136 | 2.018 | 2.392 | 2.675 | 1.884 | 1.973 | 4.294 | 1.842 | 0.0001970 |
| ff | 27 | 1.8 | 2.194 | 3.036 | 1.796 | 1.200 | 1.141 | 2.072 | 2.519 | 2.859 | 1.974 | 2.031 | 4.269 | 1.846 | 0.0002843 |

## Average power drawn through the input pins (uW)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (0.6114) | FAIL (0.6401) | FAIL (0.2317) | FAIL (0.2673) | FAIL (0.2773) | FAIL (0.5885) | FAIL (0.6549) | FAIL (0.6399) | FAIL (0.4668) | FAIL (0.3565) | FAIL (0.3187) | FAIL (0.2244) | FAIL (0.3390) |
| tt | -40 | 1.2 | 0.9313 | 0.9895 | 0.3544 | 0.4162 | 0.4326 | 1.038 | 1.020 | 0.9899 | 0.7851 | 0.5327 | 0.4791 | FAIL (0.3243) | 0.5300 |
| tt | -40 | 1.4 | 1.310 | 1.398 | 0.5040 | 0.6015 | 0.6243 | 1.487 | 1.443 | 1.402 | 1.118 | 0.7539 | 0.6789 | 0.4467 | 0.7456 |
| tt | -40 | 1.6 | 1.759 | 1.883 | 0.6806 | 0.8226 | 0.8529 | 2.019 | 1.945 | 1.891 | 1.516 | 1.021 | 0.9151 | 0.5927 | 0.9944 |
| tt | -40 | 1.8 | 2.253 | 2.419 | 0.8688 | 1.062 | 1.101 | 2.607 | 2.500 | 2.432 | 1.959 | 1.316 | 1.170 | 0.7538 | 1.267 |
| tt | 27 | 1.0 | 0.6368 | 0.6778 | 0.2415 | 0.2831 | 0.2943 | 0.7173 | 0.6979 | 0.6770 | 0.5448 | 0.3638 | 0.3261 | FAIL (0.2209) | 0.3665 |
| tt | 27 | 1.2 | 0.9537 | 1.020 | 0.3660 | 0.4369 | 0.4534 | 1.091 | 1.051 | 1.021 | 0.8232 | 0.5475 | 0.4924 | 0.3257 | 0.5465 |
| tt | 27 | 1.4 | 1.338 | 1.435 | 0.5184 | 0.6267 | 0.6496 | 1.546 | 1.481 | 1.440 | 1.160 | 0.7744 | 0.6953 | 0.4549 | 0.7662 |
| tt | 27 | 1.6 | 1.795 | 1.929 | 0.7011 | 0.8551 | 0.8856 | 2.085 | 1.992 | 1.938 | 1.561 | 1.046 | 0.9377 | 0.6124 | 1.028 |
| tt | 27 | 1.8 | 2.279 | 2.457 | 0.8829 | 1.089 | 1.128 | 2.667 | 2.540 | 2.471 | 2.002 | 1.336 | 1.186 | 0.7617 | 1.287 |
| tt | 125 | 1.0 | 0.6648 | 0.7149 | 0.2561 | 0.3089 | 0.3202 | 0.7735 | 0.7364 | 0.7155 | 0.5812 | 0.3802 | 0.3430 | 0.2288 | 0.3870 |
| tt | 125 | 1.2 | 0.9865 | 1.064 | 0.3829 | 0.4675 | 0.4841 | 1.152 | 1.097 | 1.067 | 0.8612 | 0.5685 | 0.5119 | 0.3373 | 0.5716 |
| tt | 125 | 1.4 | 1.376 | 1.487 | 0.5362 | 0.6611 | 0.6842 | 1.612 | 1.534 | 1.493 | 1.203 | 0.7984 | 0.7167 | 0.4649 | 0.7911 |
| tt | 125 | 1.6 | 1.830 | 1.980 | 0.7149 | 0.8879 | 0.9186 | 2.154 | 2.045 | 1.991 | 1.610 | 1.069 | 0.9554 | 0.6181 | 1.048 |
| tt | 125 | 1.8 | 2.330 | 2.525 | 0.9069 | 1.135 | 1.174 | 2.756 | 2.610 | 2.541 | 2.068 | 1.368 | 1.215 | 0.7721 | 1.317 |
| ss | 27 | 1.8 | 2.268 | 2.441 | 0.8841 | 1.087 | 1.126 | 2.678 | 2.522 | 2.454 | 2.001 | 1.337 | 1.185 | 0.7697 | 1.312 |
| ff | 27 | 1.8 | 2.331 | 2.511 | 0.9068 | 1.119 | 1.158 | 2.687 | 2.595 | 2.526 | 2.036 | 1.359 | 1.214 | 0.7750 | 1.287 |

## Average power, total: supply + inputs (uW)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (0.9260) | FAIL (1.046) | FAIL (0.6700) | FAIL (0.5000) | FAIL (0.5459) | FAIL (0.9319) | FAIL (1.027) | FAIL (1.043) | FAIL (0.8994) | FAIL (0.7489) | FAIL (1.339) | FAIL (0.4095) | FAIL (0.3390) |
| tt | -40 | 1.2 | 1.743 | 2.085 | 1.049 | 0.8720 | 0.8749 | 1.845 | 1.964 | 2.044 | 1.492 | 1.284 | 2.080 | FAIL (0.7780) | 0.5300 |
| tt | -40 | 1.4 | 2.461 | 2.951 | 1.488 | 1.256 | 1.256 | 2.628 | 2.779 | 2.897 | 2.143 | 1.835 | 2.999 | 1.423 | 0.7457 |
| tt | -40 | 1.6 | 3.313 | 3.976 | 1.996 | 1.699 | 1.699 | 3.545 | 3.748 | 3.908 | 2.910 | 2.478 | 4.052 | 1.926 | 0.9946 |
| tt | -40 | 1.8 | 4.276 | 5.147 | 2.568 | 2.215 | 2.211 | 4.565 | 4.846 | 5.056 | 3.766 | 3.189 | 5.221 | 2.486 | 1.268 |
| tt | 27 | 1.0 | 1.195 | 1.434 | 0.7202 | 0.6047 | 0.5998 | 1.289 | 1.348 | 1.404 | 1.058 | 0.9214 | 1.542 | FAIL (0.4457) | 0.3665 |
| tt | 27 | 1.2 | 1.799 | 2.163 | 1.088 | 0.9274 | 0.9203 | 1.951 | 2.033 | 2.122 | 1.609 | 1.389 | 2.340 | 1.068 | 0.5466 |
| tt | 27 | 1.4 | 2.533 | 3.049 | 1.532 | 1.319 | 1.309 | 2.747 | 2.870 | 2.994 | 2.274 | 1.953 | 3.292 | 1.519 | 0.7663 |
| tt | 27 | 1.6 | 3.407 | 4.107 | 2.058 | 1.781 | 1.767 | 3.679 | 3.864 | 4.032 | 3.052 | 2.609 | 4.359 | 2.048 | 1.028 |
| tt | 27 | 1.8 | 4.390 | 5.330 | 2.633 | 2.296 | 2.278 | 4.709 | 4.981 | 5.213 | 3.921 | 3.332 | 5.547 | 2.605 | 1.288 |
| tt | 125 | 1.0 | 1.267 | 1.533 | 0.7687 | 0.6709 | 0.6554 | 1.436 | 1.438 | 1.503 | 1.227 | 1.094 | 2.199 | 0.8230 | 0.3870 |
| tt | 125 | 1.2 | 1.890 | 2.291 | 1.146 | 1.007 | 0.9860 | 2.103 | 2.149 | 2.246 | 1.771 | 1.545 | 2.779 | 1.206 | 0.5717 |
| tt | 125 | 1.4 | 2.652 | 3.228 | 1.603 | 1.412 | 1.385 | 2.913 | 3.016 | 3.157 | 2.444 | 2.114 | 3.682 | 1.664 | 0.7912 |
| tt | 125 | 1.6 | 3.565 | 4.376 | 2.146 | 1.883 | 1.852 | 3.866 | 4.045 | 4.253 | 3.244 | 2.786 | 4.749 | 2.209 | 1.048 |
| tt | 125 | 1.8 | 4.628 | 5.769 | 2.765 | 2.422 | 2.382 | 4.945 | 5.230 | 5.544 | 4.155 | 3.551 | 5.949 | 2.797 | 1.318 |
| ss | 27 | 1.8 | 4.328 | 5.227 | 2.618 | 2.279 | 2.262 | 4.696 | 4.914 | 5.128 | 3.886 | 3.311 | 5.479 | 2.612 | 1.312 |
| ff | 27 | 1.8 | 4.524 | 5.547 | 2.703 | 2.319 | 2.299 | 4.759 | 5.114 | 5.385 | 4.009 | 3.391 | 5.482 | 2.621 | 1.287 |

## PDP, cell supply only (fJ)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (2.227) | FAIL (2.658) | FAIL (3.468) | FAIL (1.825) | FAIL (1.972) | FAIL (2.549) | FAIL (2.415) | FAIL (2.754) | FAIL (2.830) | FAIL (3.033) | FAIL (7.668) | FAIL (0.7408) | FAIL (0.00003530) |
| tt | -40 | 1.2 | 2.518 | 3.318 | 1.042 | 0.4372 | 0.3511 | 2.352 | 2.669 | 3.065 | 1.061 | 1.302 | 2.555 | FAIL (0.3343) | 0.00002651 |
| tt | -40 | 1.4 | 1.513 | 2.006 | 0.6273 | 0.2412 | 0.2001 | 1.370 | 1.595 | 1.844 | 0.6402 | 0.7392 | 1.830 | 1.239 | 0.00002203 |
| tt | -40 | 1.6 | 1.247 | 1.668 | 0.5096 | 0.1932 | 0.1640 | 1.107 | 1.318 | 1.524 | 0.5768 | 0.5878 | 1.649 | 0.4663 | 0.00002247 |
| tt | -40 | 1.8 | 1.173 | 1.591 | 0.4782 | 0.1854 | 0.1617 | 1.024 | 1.249 | 1.444 | 0.5730 | 0.5685 | 1.654 | 0.4316 | 0.00002378 |
| tt | 27 | 1.0 | 3.362 | 4.120 | 1.409 | 0.5833 | 0.4227 | 3.011 | 3.295 | 3.798 | 1.415 | 1.780 | 3.834 | FAIL (0.3085) | 0.00002582 |
| tt | 27 | 1.2 | 1.710 | 2.186 | 0.7156 | 0.2759 | 0.2111 | 1.526 | 1.730 | 2.004 | 0.7631 | 0.8662 | 2.308 | 2.586 | 0.00001852 |
| tt | 27 | 1.4 | 1.304 | 1.706 | 0.5429 | 0.2065 | 0.1642 | 1.151 | 1.345 | 1.559 | 0.6431 | 0.6444 | 1.945 | 0.7531 | 0.00001107 |
| tt | 27 | 1.6 | 1.185 | 1.581 | 0.4918 | 0.1862 | 0.1520 | 1.021 | 1.233 | 1.430 | 0.6168 | 0.6234 | 1.828 | 0.4569 | 0.00001515 |
| tt | 27 | 1.8 | 1.178 | 1.609 | 0.4795 | 0.1863 | 0.1556 | 0.9771 | 1.231 | 1.431 | 0.6292 | 0.6393 | 1.852 | 0.4833 | 0.00001659 |
| tt | 125 | 1.0 | 1.614 | 2.046 | 0.6816 | 0.2706 | 0.1843 | 1.486 | 1.589 | 1.854 | 1.033 | 1.116 | 5.014 | 3.113 | 0.00001485 |
| tt | 125 | 1.2 | 1.244 | 1.639 | 0.5257 | 0.2075 | 0.1461 | 1.116 | 1.266 | 1.479 | 0.7561 | 0.7844 | 2.637 | 1.141 | 0.00001270 |
| tt | 125 | 1.4 | 1.136 | 1.540 | 0.4777 | 0.1880 | 0.1387 | 0.9870 | 1.173 | 1.378 | 0.6929 | 0.7141 | 2.216 | 0.5762 | 0.00001224 |
| tt | 125 | 1.6 | 1.137 | 1.589 | 0.4725 | 0.1850 | 0.1411 | 0.9414 | 1.184 | 1.399 | 0.6933 | 0.7175 | 2.111 | 0.5389 | 0.000008654 |
| tt | 125 | 1.8 | 1.210 | 1.749 | 0.4894 | 0.1926 | 0.1509 | 0.9393 | 1.255 | 1.501 | 0.7253 | 0.7563 | 2.133 | 0.5801 | 0.000009752 |
| ss | 27 | 1.8 | 1.547 | 2.041 | 0.6348 | 0.2270 | 0.1906 | 1.264 | 1.558 | 1.804 | 0.7755 | 0.7881 | 2.262 | 0.6154 | 0.00001929 |
| ff | 27 | 1.8 | 0.9491 | 1.350 | 0.3888 | 0.1562 | 0.1328 | 0.7713 | 1.012 | 1.196 | 0.5251 | 0.5331 | 1.431 | 0.3870 | 0.00001773 |

## PDP, total: supply + inputs (fJ)

| corner | T (C) | VDD (V) | fa_1 (kit) | fa_2 (kit) | ha_1 (kit) | xor2_1 (kit) | xnor2_1 (kit) | fa16_1 | fa28_1 | fa28_2 | ha_1 | xnx8_1 | xnx2_1 | cplsum_1 | tgmaj_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.0 | FAIL (6.553) | FAIL (6.845) | FAIL (5.302) | FAIL (3.922) | FAIL (4.007) | FAIL (6.918) | FAIL (6.664) | FAIL (7.129) | FAIL (5.883) | FAIL (5.787) | FAIL (10.06) | FAIL (1.638) | FAIL (1.946) |
| tt | -40 | 1.2 | 5.407 | 6.315 | 1.573 | 0.8364 | 0.6946 | 5.379 | 5.555 | 5.942 | 2.239 | 2.224 | 3.319 | FAIL (0.5733) | 0.2993 |
| tt | -40 | 1.4 | 3.237 | 3.814 | 0.9487 | 0.4631 | 0.3979 | 3.154 | 3.318 | 3.572 | 1.339 | 1.255 | 2.365 | 1.806 | 0.1548 |
| tt | -40 | 1.6 | 2.658 | 3.169 | 0.7733 | 0.3745 | 0.3292 | 2.570 | 2.740 | 2.954 | 1.204 | 0.9997 | 2.130 | 0.6736 | 0.1178 |
| tt | -40 | 1.8 | 2.480 | 3.001 | 0.7227 | 0.3563 | 0.3221 | 2.387 | 2.581 | 2.782 | 1.194 | 0.9681 | 2.131 | 0.6194 | 0.1080 |
| tt | 27 | 1.0 | 7.196 | 7.814 | 2.119 | 1.097 | 0.8299 | 6.787 | 6.835 | 7.333 | 2.917 | 2.941 | 4.862 | FAIL (0.6117) | 0.3872 |
| tt | 27 | 1.2 | 3.639 | 4.136 | 1.078 | 0.5215 | 0.4160 | 3.461 | 3.581 | 3.863 | 1.562 | 1.430 | 2.923 | 3.720 | 0.1701 |
| tt | 27 | 1.4 | 2.765 | 3.223 | 0.8205 | 0.3936 | 0.3260 | 2.631 | 2.780 | 3.004 | 1.313 | 1.068 | 2.466 | 1.075 | 0.1209 |
| tt | 27 | 1.6 | 2.505 | 2.981 | 0.7460 | 0.3582 | 0.3045 | 2.355 | 2.545 | 2.753 | 1.263 | 1.040 | 2.329 | 0.6517 | 0.1056 |
| tt | 27 | 1.8 | 2.450 | 2.984 | 0.7214 | 0.3545 | 0.3083 | 2.253 | 2.512 | 2.722 | 1.286 | 1.067 | 2.356 | 0.6829 | 0.09899 |
| tt | 125 | 1.0 | 3.395 | 3.835 | 1.022 | 0.5015 | 0.3604 | 3.220 | 3.257 | 3.539 | 1.963 | 1.711 | 5.941 | 4.311 | 0.1491 |
| tt | 125 | 1.2 | 2.602 | 3.059 | 0.7894 | 0.3874 | 0.2871 | 2.468 | 2.586 | 2.817 | 1.472 | 1.241 | 3.232 | 1.584 | 0.1110 |
| tt | 125 | 1.4 | 2.361 | 2.854 | 0.7178 | 0.3537 | 0.2741 | 2.210 | 2.389 | 2.615 | 1.364 | 1.148 | 2.752 | 0.7995 | 0.09695 |
| tt | 125 | 1.6 | 2.338 | 2.903 | 0.7087 | 0.3500 | 0.2801 | 2.126 | 2.394 | 2.630 | 1.376 | 1.164 | 2.643 | 0.7483 | 0.09345 |
| tt | 125 | 1.8 | 2.436 | 3.111 | 0.7283 | 0.3625 | 0.2976 | 2.122 | 2.504 | 2.771 | 1.444 | 1.230 | 2.681 | 0.8013 | 0.09111 |
| ss | 27 | 1.8 | 3.250 | 3.829 | 0.9584 | 0.4341 | 0.3794 | 2.941 | 3.201 | 3.459 | 1.599 | 1.322 | 2.886 | 0.8725 | 0.1285 |
| ff | 27 | 1.8 | 1.957 | 2.467 | 0.5852 | 0.3017 | 0.2676 | 1.771 | 2.055 | 2.253 | 1.067 | 0.8899 | 1.838 | 0.5495 | 0.08029 |

## At tt 1.8 V 27 C, with area and transistor count

| cell | power, supply only (uW) | power, inputs (uW) | power, total (uW) | worst delay (ps) | PDP, supply only (fJ) | PDP, total (fJ) | area (um^2) | transistors | status |
|---|---|---|---|---|---|---|---|---|---|
| fa_1 (kit) | 2.111 | 2.279 | 4.390 | 558.0 | 1.178 | 2.450 | 20.02 | 28 | ok |
| fa_2 (kit) | 2.873 | 2.457 | 5.330 | 559.8 | 1.609 | 2.984 | 22.52 | 32 | ok |
| ha_1 (kit) | 1.750 | 0.8829 | 2.633 | 274.0 | 0.4795 | 0.7214 | 12.51 | 14 | ok |
| xor2_1 (kit) | 1.207 | 1.089 | 2.296 | 154.4 | 0.1863 | 0.3545 | 8.758 | 10 | ok |
| xnor2_1 (kit) | 1.150 | 1.128 | 2.278 | 135.4 | 0.1556 | 0.3083 | 8.758 | 10 | ok |
| fa16_1 | 2.042 | 2.667 | 4.709 | 478.4 | 0.9771 | 2.253 | 20.02 | 18 | ok |
| fa28_1 | 2.442 | 2.540 | 4.981 | 504.2 | 1.231 | 2.512 | 21.27 | 30 | ok |
| fa28_2 | 2.741 | 2.471 | 5.213 | 522.2 | 1.431 | 2.722 | 22.52 | 32 | ok |
| ha_1 | 1.919 | 2.002 | 3.921 | 327.8 | 0.6292 | 1.286 | 13.76 | 12 | ok |
| xnx8_1 | 1.996 | 1.336 | 3.332 | 320.3 | 0.6393 | 1.067 | 11.26 | 9 | ok |
| xnx2_1 | 4.360 | 1.186 | 5.547 | 424.8 | 1.852 | 2.356 | 17.52 | 14 | ok |
| cplsum_1 | 1.844 | 0.7617 | 2.605 | 262.1 | 0.4833 | 0.6829 | 13.76 | 7 | ok |
| tgmaj_1 | 0.0002158 | 1.287 | 1.288 | 76.87 | 0.00001659 | 0.09899 | 6.256 | 4 | ok |

Beside it, as context only, Table 1 of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)" (section 4, Simulation results): 1.8 V, 50 MHz, room temperature. Not SKY130 and not comparable number for number: another process, simulator and testbench sizing; the paper does not say whether its power counts what the input buffers spend on the cell's inputs.

| adder (the paper's Table 1) | power (uW) | delay (ps) | PDP (fJ) | transistors |
|---|---|---|---|---|
| complementary pass-transistor and transmission-gate logic (section 1, Fig. 1 (a)) | 23.5 | 445 | 10.46 | 26 |
| branch-based logic and pass-transistor, BBL-PT (section 1, Fig. 1 (b)) | 19.8 | 493 | 9.76 | 23 |
| pass-transistor and static CMOS logic (section 1, Fig. 1 (c)) | 26.4 | 528 | 13.94 | 24 |
| proposed DCVSL-CPL-TG (section 3; our fa16_1) | 14.6 | 426 | 6.22 | 16 |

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
- ha_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): SUM at 0.631 V at the end of the slot; expected 1 (and 14 more)
- xnx8_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X at 0.634 V at the end of the slot; expected 1 (and 10 more)
- xnx2_1 at tt_n40C_1v00: FAIL transition 1 (A/B=00 -> A/B=01): X at 0.505 V at the end of the slot; expected 1 (and 10 more)
- cplsum_1 at tt_n40C_1v00: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 12 more)
- cplsum_1 at tt_n40C_1v20: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 10 more)
- cplsum_1 at tt_027C_1v00: FAIL transition 2 (CIN/H=01 -> CIN/H=00): S did not fall through 50 % (and 12 more)
- tgmaj_1 at tt_n40C_1v00: FAIL transition 5 (A/CIN/H=000 -> A/CIN/H=011): COUT at 0.758 V at the end of the slot; expected 1 (and 5 more)

## Timestep check (tt 1.8 V 27 C, once per cell)

- timestep fa_1 (kit): 20.00 ps -> 558.0 ps, 10.00 ps -> 558.3 ps; halving changes the worst delay by 0.045 %; sweep step 20.00 ps
- timestep fa_2 (kit): 20.00 ps -> 559.8 ps, 10.00 ps -> 559.5 ps; halving changes the worst delay by 0.054 %; sweep step 20.00 ps
- timestep ha_1 (kit): 20.00 ps -> 274.0 ps, 10.00 ps -> 274.8 ps; halving changes the worst delay by 0.310 %; sweep step 20.00 ps
- timestep xor2_1 (kit): 20.00 ps -> 154.4 ps, 10.00 ps -> 154.3 ps; halving changes the worst delay by 0.041 %; sweep step 20.00 ps
- timestep xnor2_1 (kit): 20.00 ps -> 135.4 ps, 10.00 ps -> 135.5 ps; halving changes the worst delay by 0.125 %; sweep step 20.00 ps
- timestep fa16_1: 20.00 ps -> 478.4 ps, 10.00 ps -> 479.7 ps; halving changes the worst delay by 0.277 %; sweep step 20.00 ps
- timestep fa28_1: 20.00 ps -> 504.2 ps, 10.00 ps -> 503.4 ps; halving changes the worst delay by 0.172 %; sweep step 20.00 ps
- timestep fa28_2: 20.00 ps -> 522.2 ps, 10.00 ps -> 521.7 ps; halving changes the worst delay by 0.089 %; sweep step 20.00 ps
- timestep ha_1: 20.00 ps -> 327.8 ps, 10.00 ps -> 328.4 ps; halving changes the worst delay by 0.173 %; sweep step 20.00 ps
- timestep xnx8_1: 20.00 ps -> 320.3 ps, 10.00 ps -> 320.2 ps; halving changes the worst delay by 0.020 %; sweep step 20.00 ps
- timestep xnx2_1: 20.00 ps -> 424.8 ps, 10.00 ps -> 422.7 ps; halving changes the worst delay by 0.500 %; sweep step 20.00 ps
- timestep cplsum_1: 20.00 ps -> 262.1 ps, 10.00 ps -> 261.8 ps; halving changes the worst delay by 0.128 %; sweep step 20.00 ps
- timestep tgmaj_1: 20.00 ps -> 76.87 ps, 10.00 ps -> 77.36 ps; halving changes the worst delay by 0.631 %; sweep step 20.00 ps

## Ripple-carry chains (4 and 8 bits, routed by OpenROAD)

Each full adder in 4- and 8-bit ripple-carry chains, placed and routed, signed off and simulated after routing (blocks/chains/, `make chains`). How it is run, OpenSTA against the simulation and the times: [m2_chains.md](m2_chains.md). "CIN->COUT" is the slower edge of the post-route (RC) simulation; per bit = (8-bit - 4-bit) / 4; area is the cells' area.

<!-- chain table: begin (blocks/chains/table.py) -->
| cell | corner | area 4 / 8 bits (um^2, cells) | CIN->COUT 4 bits (ps) | CIN->COUT 8 bits (ps) | per bit (ps) | energy per addition 4 / 8 bits (fJ) | OpenSTA CIN->COUT 4 / 8 bits (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | tt | 80.1 / 160.2 | 1832 | 3478 | 412 | 180 / 342 | 1621 / 3149 |
| sky130_fd_sc_hd__fa_1 | ss | 80.1 / 160.2 | 3001 | 5708 | 677 | 143 / 271 | 3595 / 7038 |
| fa28_1 | tt | 85.1 / 170.2 | 1489 | 2931 | 360 | 182 / 368 | 1457 / 2875 |
| fa28_1 | ss | 85.1 / 170.2 | 2291 | 4512 | 555 | 145 / 295 | 2233 / 4417 |
| fa16_1 | tt | 80.1 / n/a | 1289 | n/a | n/a | 98 / n/a | 636 / n/a |
| fa16_1 | ss | 80.1 / n/a | 2133 | n/a | n/a | 79 / n/a | 1108 / n/a |
| fa16_1 + sky130_fd_sc_hd__buf_1 every 4 bits | tt | n/a / 163.9 | n/a | 2700 | n/a | n/a / 216 | n/a / 1244 |
| fa16_1 + sky130_fd_sc_hd__buf_1 every 4 bits | ss | n/a / 163.9 | n/a | 4590 | n/a | n/a / 175 | n/a / 2337 |
<!-- chain table: end -->

## Against VDD

![delay, power and PDP against VDD at -40 C](m2/vdd_n40C.png)

![delay, power and PDP against VDD at 27 C](m2/vdd_027C.png)

![delay, power and PDP against VDD at 125 C](m2/vdd_125C.png)

