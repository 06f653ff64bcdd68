===================
ophrys-tank results
===================

1 Conditions
============

Every figure below comes from the drawn core ``ophrys_core``, extracted by Magic with capacitance only, inside the macro with its two lumped coils, in the run ``make signoff`` on commit 3252e8a (run B). The source is 50 Ohm a side through the bench balun and 100 pF coupling capacitors, the outputs drive 2 kOhm in parallel with 100 fF to vdd, and the control pins are driven through 1 kOhm. The bias trim is held at code 4 and the tank code is the one that each bench finds by the exhaustive trim. Schematic figures of the first cut are kept in the run ``signoff run signoff/ophrys_tank.toml`` on commit ac08168.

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

The table gives each row of the specification and the project's own rows at every corner, extracted. The model row has no bench yet.

==========================  ==============  ======  ======  =======  =======  =====
Figure                      Limit           tt      ss_hot  ss_cold  ff_cold  Unit
==========================  ==============  ======  ======  =======  =======  =====
Gain in band, after trim    >= 14           19.24   17.68   16.97    21.29    dB
S11 in band                 <= -9           -13.56  -12.26  -13.61   -11.87   dB
Noise figure at 2.44 GHz    <= 5.5          4.23    5.11    3.85     3.31     dB
Two-port noise figure                       4.10    4.96    3.71     3.22     dB
Low-gain gain               -4 to +2        -0.32   -3.37   -4.33    2.04     dB
IIP3                        >= -12          0.53    -0.59   -4.10    -0.04    dBm
Trim code error             <= 1            0       0       0        0        steps
Tuning span                 >= 8            8.43    8.65    8.67     8.19     %
Least step                  >= 18           20.15   19.51   19.54    20.19    MHz
Greatest step               <= 36           33.62   32.51   32.58    34.67    MHz
Transient gain              >= 14           19.39   16.58   16.43    21.30    dB
Gain after restart          >= 14           19.40   16.58   16.44    21.30    dB
Least mu, 0.1 to 10 GHz     >= 1            1.0081  1.0064  1.0064   1.0098
Least mu, 10 to 20 GHz      >= 1            1.0018  1.0014  1.0014   1.0022
Current in power-down       <= 1            0.0040  0.0064  0.0014   0.0023   uA
Output common mode ratio                    0.0016  0.0017  0.0017   0.0016
Gate drive                  target >= 1.6   1.65    1.73    1.72     1.53
==========================  ==============  ======  ======  =======  =======  =====

The low-gain row is missed at ss_cold and ff_cold, and is listed in the pending list with its three recorded attempts in the failures document, section 4. Supply power in high gain is 4.73 mW at tt, against 10 mW. The noise figure stretch row (4 dB at tt) reads 4.23 dB. The two-port noise figure leaves the mixer model's resistors noiseless, while the row counts them. The output common mode ratio is the common-mode output over the differential output at 2.44 GHz, which shows how closely the drawn halves match.

With mismatch of the pair, sinks and bank at tt, the least step over 20 samples is 20.04 MHz and the greatest 33.69 MHz, and the least in-band gain over 10 samples is 18.60 dB.

The extracted capacitance from outn to gp, and from outp to gn, is 1.26 fF beside the drawn 20 fF neutralising capacitors (``coupling`` bench). The drawn core covers 34936 um2.

3 Tank tuning
=============

The tank frequencies below come from the ``tune`` bench of run B. The largest step sits at code 0 at ff_cold, so the band cannot be raised further without passing 36 MHz there. At the slow corners code 0 lies at 2.370 GHz, under the top of the band, so the trim picks code 0 and the gain at 2.480 GHz falls on the skirt of the tank.

========  ========  ========  ========
Corner    f(0)      f(8)      f(15)
========  ========  ========  ========
tt        2.503     2.272     2.114
ss_hot    2.369     2.144     1.992
ss_cold   2.370     2.144     1.992
ff_cold   2.646     2.409     2.245
========  ========  ========  ========

The frequencies are in GHz. The effective capacitance of one unit step per side is 27.4 fF at tt, 31.3 fF at ss_hot and 23.8 fF at ff_cold, from the bench's own conversion of the code 0 and code 1 frequencies with 4 nH. The bits weigh 27.4, 56.2, 107.3 and 216.5 fF at tt, within 5 % of binary.

4 Low gain at the largest input
===============================

The ``main`` bench measures the low-gain gain with a -40 dBm and a -20 dBm tone. The gain rises with the larger tone, by 0.76 dB at tt, 0.93 dB at ss_hot, 1.46 dB at ss_cold and 0.66 dB at ff_cold, because the weakly inverted pair's average current grows with the swing. The design target of 1 dB is missed at ss_cold, and no locked row covers it.
