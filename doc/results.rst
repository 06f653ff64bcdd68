===================
ophrys-tank results
===================

1 Conditions
============

Every figure below comes from the drawn core ``ophrys_core``, extracted by Magic with capacitance only, inside the macro with its two lumped coils, in run I: ``signoff run signoff/ophrys_tank.toml -j 2`` on commit fc3cc4e, after the tank band was raised. The source is 50 Ohm a side through the bench balun and 100 pF coupling capacitors, the outputs drive 2 kOhm in parallel with 100 fF to vdd, and the control pins are driven through 1 kOhm. The bias trim is held at code 4 and the tank code is the one that each bench finds by the exhaustive trim. Earlier runs are named in the design review.

The corners are the ones locked for the project.

=========  =======  ======  ======  ==============
Corner     Process  Supply  Temp    Passives
=========  =======  ======  ======  ==============
tt         tt       1.80 V  27 C    typical
ss_hot     ss       1.62 V  85 C    res, cap high
ss_cold    ss       1.62 V  -40 C   res, cap high
ff_cold    ff       1.98 V  -40 C   res, cap low
=========  =======  ======  ======  ==============

2 Figures over the corners
==========================

The table gives each row of the specification and the project's own rows at every corner, extracted.

============================  ==============  ======  ======  =======  =======  =====
Figure                        Limit           tt      ss_hot  ss_cold  ff_cold  Unit
============================  ==============  ======  ======  =======  =======  =====
Gain in band, after trim      >= 14           18.58   18.34   18.05    20.63    dB
S11 in band                   <= -9           -13.72  -12.90  -14.02   -12.82   dB
Noise figure at 2.44 GHz      <= 5.5          4.27    5.19    3.86     3.27     dB
Two-port noise figure                         4.14    5.03    3.72     3.17     dB
Low-gain gain                 -4 to +2        -2.23   -2.13   -2.57    -0.91    dB
Low-gain S11 in band          <= -8 stretch   -13.14  -10.95  -10.98   -16.18   dB
Low-gain compression          -1 to +1        0.29    0.28    0.58     0.33     dB
IIP3                          >= -12          -0.63   -1.25   -3.92    -1.14    dBm
Trim code error               <= 1            0       0       0        0        steps
Trimmed code                                  4       1       1        9
Tuning span                   >= 8            8.49    8.79    8.83     8.17     %
Least step                    >= 18           20.98   20.46   20.58    21.43    MHz
Greatest step                 <= 36           34.46   34.05   34.37    34.69    MHz
Transient gain                >= 14           18.88   18.53   18.22    20.85    dB
Gain after restart            >= 14           18.88   18.53   18.21    20.85    dB
Least mu, 0.1 to 10 GHz       >= 1            1.0146  1.0135  1.0125   1.0158
Least mu, 10 to 20 GHz        >= 1            1.0069  1.0069  1.0061   1.0069
Current in power-down         <= 1            0.0081  0.0127  0.0054   0.0055   uA
Supply power, high gain       <= 10 at tt     4.10    3.52    2.52     4.72     mW
Supply power, low gain                        2.26    1.95    1.38     2.60     mW
Output common mode ratio                      0.0016  0.0042  0.0005   0.0006
Gate drive                    target >= 1.6   1.65    1.73    1.74     1.54
============================  ==============  ======  ======  =======  =======  =====

Every row of the specification is met at every corner. The noise figure stretch row (4 dB at tt) reads 4.27 dB and stands in the pending list. The centre stretch row (100 MHz at tt) reads 83.4 MHz and is met. The two-port noise figure leaves the mixer model's resistors noiseless, while the row counts them. The output common mode ratio is the common-mode output over the differential output at 2.44 GHz, which shows how closely the drawn halves match.

With mismatch of the pair, sinks and bank at tt, the least step over 20 samples is 20.95 MHz and the greatest 34.51 MHz, and the least in-band gain over 10 samples is 18.48 dB.

The extracted capacitance from outn to gp, and from outp to gn, is 1.26 fF beside the drawn 20 fF neutralising capacitors (``coupling`` bench). The drawn core covers 48280 um2.

3 Tank tuning
=============

The tank frequencies below come from the ``tune`` bench of run I. The largest step sits at code 0 at ff_cold, and with the span held over 8 % there it sets how high the band can sit. Code 8 lies at 2.359 GHz at tt, 83.4 MHz under 2.4425 GHz, and the trim picks an inner code at every corner.

========  ========  ========  ========
Corner    f(0)      f(8)      f(15)
========  ========  ========  ========
tt        2.602     2.359     2.195
ss_hot    2.473     2.234     2.074
ss_cold   2.480     2.238     2.077
ff_cold   2.738     2.491     2.324
========  ========  ========  ========

The frequencies are in GHz. The bits weigh 25.26, 50.56, 101.59 and 202.78 fF per side at tt, and every bit lies within 0.4 % of its binary weight at the four corners (datasheet, section 4.3).

4 Low gain at the largest input
===============================

The ``main`` bench measures the low-gain gain with a -40 dBm and a -20 dBm tone. In run I the gain falls with the larger tone by 0.29 dB at tt, 0.28 dB at ss_hot, 0.58 dB at ss_cold and 0.33 dB at ff_cold, within the 1 dB either way of the project's stretch row lg_compression. With the weakly inverted pair of the earlier design it rose by up to 1.46 dB (``make check`` on commit 1017cca).
