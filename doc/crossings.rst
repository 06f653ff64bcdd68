=======================
ophrys-tank crossings
=======================

1 Conditions
============

The crossings pair the ends of the ranges that the locked corners do not pair. Each was run once with ``make crossings`` on commit 3252e8a, outside CI, on the extracted core inside the macro with its lumped coils. The configuration is ``crossings/ophrys_tank_crossings.toml``, which repeats the specification's limits so that each bench prints met or missed. Slow and cold is the locked corner ss_cold and is not repeated here.

The table below gives the three crossings.

======================  =======  ======  ======  ============
Crossing                Process  Supply  Temp    Passives
======================  =======  ======  ======  ============
ff_hot_low              ff       1.62 V  85 C    typical
ss_cold_passives_low    ss       1.62 V  -40 C   res, cap low
ff_cold_passives_high   ff       1.98 V  -40 C   res, cap high
======================  =======  ======  ======  ============

2 Results
=========

The shortest bench of each block was run: ``tune`` for the bank, ``trimmed`` for the signal path and ``main`` for the bias start-up and power-down. The table below gives their figures.

=========================  ===========  ==========  ================  =================  =====
Figure                     Limit        ff_hot_low  ss_cold_pass_low  ff_cold_pass_high  Unit
=========================  ===========  ==========  ================  =================  =====
Tuning span                >= 8         8.49        7.98              8.85               %
Least step                 >= 18        20.29       19.65             19.96              MHz
Greatest step              <= 36        34.00       33.43             33.60              MHz
f(0)                                    2.511       2.625             2.387              GHz
Gain in band, after trim   >= 14        17.80       19.13             20.83              dB
S11 in band                <= -9        -13.13      -13.59            -10.60             dB
Noise figure               <= 5.5       4.69        3.73              3.30               dB
Low-gain gain              -4 to +2     -0.66       -0.74             0.46               dB
Transient gain             >= 14        17.97       18.87             20.27              dB
Gain after restart         >= 14        17.97       18.88             20.26              dB
Current in power-down      <= 1         0.208       0.0013            0.0024             uA
=========================  ===========  ==========  ================  =================  =====

3 Findings
==========

Every block works at every crossing: the bias starts from the supply ramp and after power-down, and the trim finds a code in each case. One row is missed. At ss, 1.62 V and -40 C with res and cap low the tuning span is 7.98 % against 8 %. The small MIM units shrink there while the switch junctions of the slow process grow, which is the passives-against-transistors case that the crossing is meant to find. It is listed in the pending list with its figure. The largest step at ff_cold (34.7 MHz) leaves no room to trade span for steps by raising the band, so the span was not mended.

The current in power-down reaches 0.21 uA at ff_hot_low, from junction leakage of the fast process at 85 C, against the project row's 1 uA.
