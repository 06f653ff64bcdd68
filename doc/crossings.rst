=======================
ophrys-tank crossings
=======================

1 Conditions
============

The crossings pair the ends of the ranges that the locked corners do not pair. Run J is ``make crossings`` (``tune``, ``trimmed`` and ``main``) on commit 86c6fae, outside CI, on the extracted core inside the macro with its lumped coils, after the bias block was matched and the band raised. It took 8 min 34 s of wall time on 8 cores. The configuration is ``crossings/ophrys_tank_crossings.toml``, which repeats the specification's limits and the project's low-gain rows so that each bench prints met or missed, and runs the same post-processing commands as the sign-off configuration. Run E, the same command on commit 514c58f before the change, is kept in section 3 for comparison. Slow and cold with res and cap high is the locked corner ss_cold, and fast and cold with res and cap low is ff_cold; they are not repeated here.

The table below gives the seven crossings. The last four swap the resistor and capacitor corners at the two cold corners, so that the low-gain gain can be split into its process, resistor and capacitor shares.

====  ===========================  =======  ======  ======  ================
Name  Crossing                     Process  Supply  Temp    Passives
====  ===========================  =======  ======  ======  ================
C1    ff_hot_low                   ff       1.62 V  85 C    typical
C2    ss_cold_passives_low         ss       1.62 V  -40 C   res, cap low
C3    ff_cold_passives_high        ff       1.98 V  -40 C   res, cap high
C4    ss_cold_res_low_cap_high     ss       1.62 V  -40 C   res low, cap high
C5    ss_cold_res_high_cap_low     ss       1.62 V  -40 C   res high, cap low
C6    ff_cold_res_low_cap_high     ff       1.98 V  -40 C   res low, cap high
C7    ff_cold_res_high_cap_low     ff       1.98 V  -40 C   res high, cap low
====  ===========================  =======  ======  ======  ================

2 Results
=========

The shortest bench of each block was run: ``tune`` for the bank, ``trimmed`` for the signal path in both modes and ``main`` for the bias start-up, the mode change and power-down. The table below gives every figure that they print that a row or the datasheet uses.

=================================  ========  ======  ======  ======  ======  ======  ======  ======  =====
Figure                             Limit     C1      C2      C3      C4      C5      C6      C7      Unit
=================================  ========  ======  ======  ======  ======  ======  ======  ======  =====
Tuning span                        >= 8      8.53    7.93    9.05    8.82    7.94    9.04    8.17    %
Least step                         >= 18     21.07   20.78   21.11   20.59   20.78   21.11   21.42   MHz
Greatest step                      <= 36     34.70   33.18   35.70   34.38   33.16   35.72   34.65   MHz
f(0)                                         2.606   2.711   2.500   2.480   2.710   2.501   2.736   GHz
f(8)                                         2.361   2.474   2.251   2.239   2.473   2.252   2.490   GHz
f(15)                                        2.196   2.312   2.085   2.078   2.311   2.086   2.322   GHz
Code 8 against 2.4425 GHz                    81.5    31.7    192.0   203.7   30.9    191.0   47.4    MHz
Trimmed code                                 4       9       1       1       9       1       9
Gain in band, after trim           >= 14     17.55   18.67   20.21   19.61   17.19   21.66   19.29   dB
Gain at 2.44 GHz                             17.79   18.82   20.49   19.76   17.35   21.91   19.52   dB
S11 in band                        <= -9     -13.29  -13.87  -13.75  -13.76  -13.48  -11.92  -14.17  dB
Noise figure                       <= 5.5    4.71    3.75    3.29    3.67    3.95    3.22    3.35    dB
Noise figure, two-port                       4.56    3.63    3.17    3.55    3.81    3.12    3.23    dB
Gate drive                                   1.63    1.57    1.74    1.74    1.58    1.75    1.56
Low-gain gain                      -4 to +2  -2.14   -1.82   -1.46   -1.49   -2.90   -0.59   -1.78   dB
Low-gain gain, centred             -3 to +1  met     met     met     met     met     met     met
Low-gain S11 in band               <= -8     -13.24  -13.74  -14.80  -13.93  -10.72  -15.73  -14.65  dB
Low-gain noise figure                        9.48    7.77    7.55    7.65    8.36    7.17    7.66    dB
Transient gain, high gain          >= 14     17.81   18.82   20.49   19.76   17.35   21.91   19.53   dB
Transient gain, low gain                     -2.13   -1.82   -1.47   -1.49   -2.90   -0.59   -1.78   dB
Low-gain compression at -20 dBm    -1 to 1   0.23    0.37    0.56    0.37    0.55    0.36    0.55    dB
Gain after restart                 >= 14     17.81   18.82   20.49   19.76   17.35   21.91   19.53   dB
Supply power, high gain                      4.13    3.45    3.48    3.45    2.52    4.72    3.48    mW
Supply power, low gain                       2.30    1.90    1.91    1.90    1.38    2.60    1.91    mW
Current in power-down              <= 1      0.217   0.0053  0.0056  0.0054  0.0053  0.0056  0.0055  uA
Settling after hg falls                      173     187     230     186     229     184     229     ns
Settling after pd is released                392     525     378     531     588     322     387     ns
=================================  ========  ======  ======  ======  ======  ======  ======  ======  =====

3 Low gain over the passives
============================

The table below sets the low-gain gain at the two cold corners out as the review of the drawn core did. It gives the weak-inversion design before the low-gain change (``trimmed`` on the extracted core at the high-gain trim code, from the review of the drawn core, finding R15), the design of run D and run E before the bias block was matched, and the present design (run I at the locked corners and run J at the crossings).

=====================  ==================  ==================  ==================  ==================
Process, supply        res high, cap high  res low, cap high   res high, cap low   res low, cap low
=====================  ==================  ==================  ==================  ==================
ss, 1.62 V, before     -4.33               -1.42               -3.63               -0.74
ss, 1.62 V, runs D, E  -2.35 (ss_cold)     -0.90 (C4)          -2.66 (C5)          -1.22 (C2)
ss, 1.62 V, now        -2.57 (ss_cold)     -1.49 (C4)          -2.90 (C5)          -1.82 (C2)
ff, 1.98 V, before     +0.46               +1.57               +0.93               +2.04
ff, 1.98 V, runs D, E  -0.57 (C3)          +0.54 (C6)          -0.89 (C7)          +0.22 (ff_cold)
ff, 1.98 V, now        -1.46 (C3)          -0.59 (C6)          -1.78 (C7)          -0.91 (ff_cold)
=====================  ==================  ==================  ==================  ==================

Figures are in dB at -40 C. Over these eight points the spread is now 2.31 dB, against 3.20 dB in runs D and E and 6.37 dB before the low-gain change. Process and supply now move the figure 0.9 to 1.1 dB (1.4 to 1.8 dB in runs D and E), the resistor corner 0.87 to 1.08 dB (1.1 to 1.45 dB) and the capacitor corner 0.3 dB. The matched reference's small device runs at the pair's current per square and length, so the pair's Gm follows 1/R of the reference more closely than with the old reference of K = 4. Over the four locked corners of run I (-2.23, -2.13, -2.57 and -0.91 dB) and the seven crossings the low-gain gain spreads 2.31 dB, from -2.90 dB at C5 to -0.59 dB at C6, within the design target of 2.5 dB. The locked row (-4 to +2 dB) and the centred stretch row (-3 to +1 dB) are met at every corner and crossing.

4 Findings
==========

Every block works at every crossing: the bias starts from the supply ramp and after power-down, the mode change settles within 230 ns after hg falls and 590 ns after pd is released, and the trim picks codes 1 to 9, none of them an end code. One row is missed. At ss, 1.62 V and -40 C with cap low the tuning span is 7.93 % (C2, res low) and 7.94 % (C5, res high) against 8 %, where run E read 7.85 % and 7.86 %. The small MIM units shrink there while the switch junctions of the slow process grow, which is the passives-against-transistors case that the crossing is meant to find. It is listed in the pending list with its figures. The span could only be widened by a larger bank capacitance against the fixed one, which raises every step in proportion, and the largest step at ff, 1.98 V and -40 C with cap high (C3 and C6) already reads 35.70 and 35.72 MHz against 36 MHz, so the span was not mended.

The high-gain S11 at C6 (ff, 1.98 V, -40 C with res low and cap high) is -11.92 dB, the least margin of any crossing against -9 dB (-9.64 dB in run E, where the trim picked the end code 0).

The current in power-down reaches 0.22 uA at ff_hot_low, from junction leakage of the fast process at 85 C, against the project row's 1 uA.
