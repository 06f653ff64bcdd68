=======================
ophrys-tank crossings
=======================

1 Conditions
============

The crossings pair the ends of the ranges that the locked corners do not pair. Run E is ``make crossings`` (``tune``, ``trimmed`` and ``main``) on commit 514c58f, outside CI, on the extracted core inside the macro with its lumped coils. The configuration is ``crossings/ophrys_tank_crossings.toml``, which repeats the specification's limits and the project's low-gain rows so that each bench prints met or missed. The settling times and the low-gain noise figure were computed afterwards from run E's data files by the same post-processing commands as the sign-off configuration's, which the crossings configuration now runs too. Slow and cold with res and cap high is the locked corner ss_cold, and fast and cold with res and cap low is ff_cold; they are not repeated here.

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
Tuning span                        >= 8      8.39    7.85    8.84    8.63    7.86    8.84    8.08    %
Least step                         >= 18     19.96   19.20   19.94   19.48   19.22   19.95   19.82   MHz
Greatest step                      <= 36     33.30   32.48   33.56   32.33   32.57   33.47   33.93   MHz
f(0)                                         2.493   2.599   2.384   2.367   2.598   2.386   2.622   GHz
f(8)                                         2.263   2.376   2.153   2.142   2.375   2.154   2.390   GHz
f(15)                                        2.107   2.221   1.997   1.991   2.220   1.999   2.230   GHz
Code 8 against 2.4425 GHz                    179.3   66.6    290.0   300.5   67.7    288.4   52.4    MHz
Trimmed code                                 1       5       0       0       5       0       5
Gain in band, after trim           >= 14     17.84   19.14   20.06   18.76   17.43   21.62   19.92   dB
Gain at 2.44 GHz                             18.01   19.32   20.56   19.36   17.62   22.04   20.17   dB
S11 in band                        <= -9     -12.76  -13.72  -11.63  -12.38  -13.58  -9.64   -13.71  dB
Noise figure                       <= 5.5    4.70    3.73    3.28    3.66    3.93    3.27    3.33    dB
Noise figure, two-port                       4.55    3.61    3.17    3.54    3.80    3.18    3.22    dB
Gate drive                                   1.63    1.57    1.74    1.73    1.58    1.74    1.55
Low-gain gain                      -4 to +2  -1.59   -1.22   -0.57   -0.90   -2.66   +0.54   -0.89   dB
Low-gain gain, centred             -3 to +1  met     met     met     met     met     met     met
Low-gain S11 in band               <= -8     -13.93  -14.50  -15.53  -14.58  -11.00  -14.40  -15.60  dB
Low-gain noise figure                        9.24    7.55    7.23    7.43    8.26    6.83    7.33    dB
Transient gain, high gain          >= 14     18.03   19.32   20.53   19.32   17.62   22.01   20.18   dB
Transient gain, low gain                     -1.58   -1.21   -0.57   -0.87   -2.67   +0.54   -0.89   dB
Low-gain compression at -20 dBm    -1 to 1   0.20    0.32    0.47    0.33    0.53    0.27    0.46    dB
Gain after restart                 >= 14     18.03   19.32   20.53   19.32   17.62   22.01   20.18   dB
Supply power, high gain                      4.48    3.76    3.92    3.76    2.59    5.57    3.92    mW
Supply power, low gain                       2.51    2.07    2.15    2.07    1.42    3.07    2.15    mW
Current in power-down              <= 1      0.209   0.0006  0.0014  0.0007  0.0006  0.0015  0.0014  uA
Settling after hg falls                      45      49      121     61      64      92      112     ns
Settling after pd is released                267     328     295     354     459     228     274     ns
=================================  ========  ======  ======  ======  ======  ======  ======  ======  =====

3 Low gain over the passives
============================

The table below sets the low-gain gain at the two cold corners out as the review of the drawn core did, with the figure of the weak-inversion design before the low-gain change (``trimmed`` on the extracted core at the high-gain trim code, from the review of the drawn core, finding R15) beside that of run D (locked corners) and run E (crossings).

=====================  ==================  ==================  ==================  ==================
Process, supply        res high, cap high  res low, cap high   res high, cap low   res low, cap low
=====================  ==================  ==================  ==================  ==================
ss, 1.62 V, before     -4.33               -1.42               -3.63               -0.74
ss, 1.62 V, now        -2.35 (ss_cold)     -0.90 (C4)          -2.66 (C5)          -1.22 (C2)
ff, 1.98 V, before     +0.46               +1.57               +0.93               +2.04
ff, 1.98 V, now        -0.57 (C3)          +0.54 (C6)          -0.89 (C7)          +0.22 (ff_cold)
=====================  ==================  ==================  ==================  ==================

Figures are in dB at -40 C. Over these eight points the spread fell from 6.37 to 3.20 dB. Process and supply now move the figure 1.4 to 1.8 dB (against 4.6 dB before), the resistor corner 1.1 to 1.45 dB (against 1.1 to 2.9 dB) and the capacitor corner 0.3 dB (against 0.5 to 0.7 dB). Over the four locked corners of run D (-1.24, -1.32, -2.35 and +0.22 dB) and the seven crossings the low-gain gain spreads 3.21 dB, from -2.66 dB at C5 to +0.54 dB at C6, which misses the design target of 2.5 dB and stands in the pending list. The resistor corner is the largest share left: the moderately inverted pair's Gm falls faster than 1/R of the reference (about R^-1.3), while only about two thirds of the low-gain load, the shunt's res_high_po halves, follows R, and the switch's on-resistance and the tank's own loss do not. The locked row (-4 to +2 dB) and the centred stretch row (-3 to +1 dB) are met at every corner and crossing.

4 Findings
==========

Every block works at every crossing: the bias starts from the supply ramp and after power-down, the mode change settles, and the trim finds a code in each case. One row is missed. At ss, 1.62 V and -40 C with cap low the tuning span is 7.85 % (C2, res low) and 7.86 % (C5, res high) against 8 %. The small MIM units shrink there while the switch junctions of the slow process grow, which is the passives-against-transistors case that the crossing is meant to find. It is listed in the pending list with its figures. The largest step at ff_cold (33.9 MHz) leaves no room to trade span for steps by raising the band, so the span was not mended.

The high-gain S11 at C6 (ff, 1.98 V, -40 C with res low and cap high) is -9.64 dB, the least margin of any crossing against -9 dB; there the tank sits low and the trim picks code 0.

The current in power-down reaches 0.21 uA at ff_hot_low, from junction leakage of the fast process at 85 C, against the project row's 1 uA.
