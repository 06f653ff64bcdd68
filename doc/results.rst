===================
ophrys-tank results
===================

1 Conditions
============

Every figure below comes from the schematic of ``ophrys_core`` with its estimated wire loads, inside the macro with its two lumped coils, in the run ``signoff run signoff/ophrys_tank.toml`` on commit ac08168. The source is 50 Ohm a side through the bench balun and 100 pF coupling capacitors, the outputs drive 2 kOhm in parallel with 100 fF to vdd, and the control pins are driven through 1 kOhm. The bias trim is held at code 4 and the tank code is the one that each bench finds by the exhaustive trim.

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

The table gives each row of the specification and the project's power-down row at every corner. The model row has no bench yet.

==========================  ==============  ======  ======  =======  =======  =====
Figure                      Limit           tt      ss_hot  ss_cold  ff_cold  Unit
==========================  ==============  ======  ======  =======  =======  =====
Gain in band, after trim    >= 14           19.53   19.54   18.83    21.38    dB
S11 in band                 <= -9           -15.34  -15.47  -16.90   -12.54   dB
Noise figure at 2.44 GHz    <= 5.5          4.54    5.28    4.00     3.67     dB
Low-gain gain               -4 to +2        -1.70   -3.20   -3.22    0.35     dB
IIP3                        >= -12          0.52    -0.50   -3.68    -0.20    dBm
Trim code error             <= 1            0       0       0        1        steps
Tuning span                 >= 8            8.38    8.64    8.65     8.08     %
Least step                  >= 18           21.47   20.55   20.58    22.38    MHz
Greatest step               <= 36           34.32   33.30   33.41    35.20    MHz
Transient gain              >= 14           19.59   19.58   19.09    21.37    dB
Gain after restart          >= 14           19.59   19.58   19.09    21.37    dB
Least mu                    >= 1            1.0087  1.0050  1.0048   1.0108
Current in power-down       <= 1            0.0027  0.0051  0.0006   0.0014   uA
==========================  ==============  ======  ======  =======  =======  =====

Supply power in high gain is 4.80 mW at tt, against 10 mW. The noise figure stretch row (4 dB at tt) reads 4.54 dB and is not met. The centre frequency of code 8 lies 56.2 MHz below 2.4425 GHz at tt, inside the 100 MHz stretch limit.

With mismatch of the pair, sinks and bank at tt, the least step over 20 samples is 21.43 MHz and the greatest 34.41 MHz, and the least in-band gain over 10 samples is 19.09 dB.

3 Tank tuning
=============

The tank frequencies below come from the ``tune`` bench of the same run. At the slow corners the high-capacitance MIM puts code 0 at 2.462 GHz, just under the top of the band, so the trim picks code 0 there and the in-band gain still exceeds 19.5 dB.

========  ========  ========  ========
Corner    f(0)      f(8)      f(15)
========  ========  ========  ========
tt        2.628     2.386     2.222
ss_hot    2.462     2.229     2.071
ss_cold   2.464     2.229     2.071
ff_cold   2.810     2.561     2.390
========  ========  ========  ========

The frequencies are in GHz. The effective capacitance per side of one unit step is 24.4 fF at tt and 28.8 fF at ss_hot, from the bench's own conversion of the code 0 and code 1 frequencies with 4 nH.

4 Low gain at the largest input
===============================

The ``main`` bench measures the low-gain gain with a -40 dBm and a -20 dBm tone. The gain rises with the larger tone, by 0.94 dB at tt, 0.84 dB at ss_hot, 1.35 dB at ss_cold and 0.72 dB at ff_cold, because the weakly inverted pair's average current grows with the swing. The design target of 1 dB is missed at ss_cold, and no locked row covers it.
