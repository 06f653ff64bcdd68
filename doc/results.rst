===================
ophrys-tank results
===================

1 Conditions
============

Every figure below comes from the drawn core ``ophrys_core``, extracted by Magic with capacitance only, inside the macro with its two lumped coils, in run D: ``signoff run --release`` on both configurations on commit 514c58f. The source is 50 Ohm a side through the bench balun and 100 pF coupling capacitors, the outputs drive 2 kOhm in parallel with 100 fF to vdd, and the control pins are driven through 1 kOhm. The bias trim is held at code 4 and the tank code is the one that each bench finds by the exhaustive trim. Earlier runs are named in the design review.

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
Gain in band, after trim      >= 14           19.28   17.46   16.86    21.25    dB
S11 in band                   <= -9           -13.22  -12.23  -13.61   -12.17   dB
Noise figure at 2.44 GHz      <= 5.5          4.23    5.11    3.85     3.32     dB
Two-port noise figure                         4.10    4.96    3.71     3.22     dB
Low-gain gain                 -4 to +2        -1.24   -1.32   -2.35    +0.22    dB
Low-gain S11 in band          <= -8 stretch   -14.44  -11.80  -11.26   -15.03   dB
Low-gain compression          -1 to +1        0.23    0.24    0.54     0.27     dB
IIP3                          >= -12          +0.61   -0.42   -3.85    +0.02    dBm
Trim code error               <= 1            0       0       0        0        steps
Tuning span                   >= 8            8.35    8.60    8.64     8.08     %
Least step                    >= 18           19.89   19.37   19.47    19.81    MHz
Greatest step                 <= 36           33.07   32.19   32.42    33.86    MHz
Transient gain                >= 14           19.48   18.11   17.46    21.48    dB
Gain after restart            >= 14           19.48   18.11   17.46    21.48    dB
Least mu, 0.1 to 10 GHz       >= 1            1.0123  1.0113  1.0104   1.0135
Least mu, 10 to 20 GHz        >= 1            1.0058  1.0058  1.0051   1.0059
Current in power-down         <= 1            0.0035  0.0060  0.0007   0.0014   uA
Supply power, high gain       <= 10 at tt     4.77    3.93    2.59     5.57     mW
Supply power, low gain                        2.63    2.18    1.42     3.07     mW
Output common mode ratio                      0.0015  0.0042  0.0005   0.0007
Gate drive                    target >= 1.6   1.65    1.72    1.72     1.53
============================  ==============  ======  ======  =======  =======  =====

Every row of the specification is met at every corner. The noise figure stretch row (4 dB at tt) reads 4.23 dB and the centre stretch row (100 MHz at tt) reads 181.2 MHz; both stand in the pending list. The two-port noise figure leaves the mixer model's resistors noiseless, while the row counts them. The output common mode ratio is the common-mode output over the differential output at 2.44 GHz, which shows how closely the drawn halves match.

With mismatch of the pair, sinks and bank at tt, the least step over 20 samples is 19.81 MHz and the greatest 33.15 MHz, and the least in-band gain over 10 samples is 18.61 dB.

The extracted capacitance from outn to gp, and from outp to gn, is 1.26 fF beside the drawn 20 fF neutralising capacitors (``coupling`` bench). The drawn core covers 39372 um2.

3 Tank tuning
=============

The tank frequencies below come from the ``tune`` bench of run D. The largest step sits at code 0 at ff_cold, so the band cannot be raised further without passing 36 MHz there. At the slow corners code 0 lies at 2.361 to 2.366 GHz, under the top of the band, so the trim picks code 0 and the gain at 2.480 GHz falls on the skirt of the tank.

========  ========  ========  ========
Corner    f(0)      f(8)      f(15)
========  ========  ========  ========
tt        2.489     2.261     2.106
ss_hot    2.361     2.138     1.987
ss_cold   2.366     2.141     1.990
ff_cold   2.624     2.392     2.232
========  ========  ========  ========

The frequencies are in GHz. The bits weigh 27.4, 56.2, 107.3 and 216.5 fF per side at tt, within 5 % of binary.

4 Low gain at the largest input
===============================

The ``main`` bench measures the low-gain gain with a -40 dBm and a -20 dBm tone. The gain falls with the larger tone by 0.23 dB at tt, 0.24 dB at ss_hot, 0.54 dB at ss_cold and 0.27 dB at ff_cold, within the 1 dB either way of the project's stretch row lg_compression. With the weakly inverted pair of the earlier design it rose by up to 1.46 dB (``make check`` on commit 1017cca).
