=====================
ophrys-tank datasheet
=====================

1 Description
=============

ophrys-tank is a 2.44 GHz variable-gain low-noise amplifier macro on SKY130 for an IEEE 802.15.4 receiver. It takes the antenna signal through an off-chip balun, AC-coupled, and drives the passive quadrature mixer directly. The input stage is a capacitor cross-coupled common-gate pair: each input pin drives the source of its own nfet_01v8 and, through a MIM capacitor Cc, the gate of the opposite one, so the gate swings against the source and the input is matched with a small current. Cascoded NMOS current sinks take the place of source inductors. A differential LC tank of two lumped 4 nH coils, outside the drawn core, and a 4-bit binary MIM bank set the band. The tank code is set once on the tester by the trim procedure of section 7, and the high-gain and low-gain modes keep the same code.

The block diagram below shows the two halves of the signal path and the shared bias.

.. code-block:: text

                    vdd                 vdd
                     |                   |
                  coil 4 nH           coil 4 nH          lumped, outside the core
                     |                   |
      outp ----------+--- bank, tank ----+---------- outn   MIM bank, switches at the virtual ground
                     |                   |
                    M1p                 M1n              common-gate pair, nfet_01v8, 80 um
                     |  gp         gn    |               gp: Cc from inn, Cn from outn
      inp -----------+                   +---------- inn   gn: Cc from inp, Cn from outp
                     |                   |
                  sink p              sink n             cascoded nfet_01v8, high- or low-gain branch
                     |                   |
                    vss                 vss
      bias: constant-gm reference with start-up, 3-bit trim, vg replica, cascode bias, pd and hg decode

The macro has no clocked logic. The pd and hg decode and the code drivers are static gates in the bias and bank blocks, so there is no logic bench or flow.

The table below gives the main figures at the typical corner (tt, 1.80 V, 27 C) on the extracted core, from run C (section 10).

==========================================  ========  =====
Figure                                      tt        Unit
==========================================  ========  =====
High-gain gain, least in band, after trim   19.24     dB
Noise figure at 2.44 GHz                    4.23      dB
S11, greatest in band                       -13.56    dB
IIP3                                        +0.53     dBm
Low-gain gain at 2.44 GHz                   -0.32     dB
Supply power, high gain                     4.73      mW
Drawn core area                             34936     um2
==========================================  ========  =====

2 Pins
======

The macro has the pins below. Control pins are static CMOS levels between vss and vdd.

============  =========  ============================================================  ================
Pin           Direction  Function                                                      Level
============  =========  ============================================================  ================
inp, inn      input      RF input, common-gate sources, AC-coupled off chip            DC set inside
outp, outn    output     RF output to the mixer, DC fed from vdd through the coils     about vdd
hg            input      gain mode, 1 = high gain, 0 = low gain                        CMOS
pd            input      power-down, 1 = every current off                             CMOS
code3..code0  input      tank code, 0 = least capacitance (highest frequency)          CMOS
trim2..trim0  input      bias current trim, 4 = nominal, about 5 % a step              CMOS
vdd, vss      supply     supply and ground                                             1.62 to 1.98 V
============  =========  ============================================================  ================

3 Operating conditions
======================

Every figure of this datasheet holds under the conditions below, which are also the conditions of every testbench.

=======================  ===============================================================
Condition                Value
=======================  ===============================================================
Supply                   1.62 to 1.98 V
Temperature              -40 to 85 C
Process corners          tt, ss with res and cap high, ff with res and cap low
Source                   50 Ohm a side through an ideal balun, 100 pF coupling a side
Source temperature       290 K in every noise figure
Load                     2 kOhm in parallel with 100 fF from each output to vdd (mixer input)
Coils                    4 nH with Q = 10 at 2.4425 GHz (6.13 Ohm in series), one a side
Routing to the coils     0.5 Ohm and 25 fF a side, estimated
Control pins             driven through 1 kOhm with 100 ps edges
Bias trim                code 4
Largest input            -20 dBm available (IEEE 802.15.4)
=======================  ===============================================================

The modes are set by hg and pd as below.

====  ====  ================================================================
hg    pd    Mode
====  ====  ================================================================
1     0     high gain, about 1.3 mA a side
0     0     low gain, 60 uA a side, same tank code
x     1     power-down, reference stopped, sink and pair gates at vss
====  ====  ================================================================

4 Electrical characteristics
============================

Every figure in this section comes from the drawn core ``ophrys_core``, extracted by Magic with capacitance only, inside the macro with its two lumped coils, in run C (section 10), unless another run is named. The specification allows the low-gain gain, IIP3, trim and power rows to be judged on the schematic. They were judged on the extracted core like every other row. The corners are the four locked ones below.

=========  =======  ======  ======  ==============
Corner     Process  Supply  Temp    Passives
=========  =======  ======  ======  ==============
tt         tt       1.80 V  27 C    typical
ss_hot     ss       1.62 V  85 C    res, cap high
ss_cold    ss       1.62 V  -40 C   res, cap high
ff_cold    ff       1.98 V  -40 C   res, cap low
=========  =======  ======  ======  ==============

4.1 Specification rows
----------------------

The table below gives every row of the specification with its limit and its worst value over the corners where it is judged. Mismatch rows take fixed-seed samples of the pair, sinks and bank at tt.

=============================================  ============  ========  ============  ======
Row                                            Limit         Worst     Where         Unit
=============================================  ============  ========  ============  ======
High-gain gain in band after trim (gain)       >= 14         16.97     ss_cold       dB
S11 in band, high gain (s11)                   <= -9         -11.87    ff_cold       dB
Noise figure at 2.44 GHz, high gain (nf)       <= 5.5        5.11      ss_hot        dB
Low-gain gain at 2.44 GHz (gain_low)           -4 to +2      -4.33     ss_cold       dB
                                                             +2.04     ff_cold       dB
IIP3, tones at 2.440 and 2.445 GHz (iip3)      >= -12        -4.10     ss_cold       dBm
Trim code against exhaustive sweep (trim)      <= 1          0         every corner  steps
Supply power, high gain (power)                <= 10         4.73      tt            mW
Tuning span (span)                             >= 8          8.19      ff_cold       %
Least tank step (step_min)                     >= 18         19.51     ss_hot        MHz
Greatest tank step (step_max)                  <= 36         34.67     ff_cold       MHz
Least step, 20 mismatch samples                >= 18         20.04     tt            MHz
Greatest step, 20 mismatch samples             <= 36         33.69     tt            MHz
Gain in band, 10 mismatch samples              >= 14         18.60     tt            dB
Model against transistors (model)              <= 1          0.015     ff_cold       dB
Transient gain, typical (main_typical)         >= 14         19.39     tt            dB
Transient gain after supply ramp (main)        >= 14         16.43     ss_cold       dB
Transient gain after power-down (startup)      >= 14         16.44     ss_cold       dB
Least mu, 0.1 to 10 GHz (stability)            >= 1          1.0064    ss_cold       
Noise figure, stretch (nf_stretch)             <= 4          4.23      tt            dB
Code 8 against 2.4425 GHz, stretch (centre)    <= 100        170.7     tt            MHz
Drawn core area (area)                         reported      34936                   um2
=============================================  ============  ========  ============  ======

Every binding row is met at every corner except the low-gain row, which is missed at ss_cold and ff_cold and stands in the pending list after three recorded attempts (section 10). The two stretch rows are missed at tt.

4.2 Figures at every corner
---------------------------

The table below gives the main figures at each corner, with the figures that a receiver designer needs beside the rows. Low-gain figures are taken at the high-gain trim code.

=============================================  ======  ======  =======  =======  =====
Figure                                         tt      ss_hot  ss_cold  ff_cold  Unit
=============================================  ======  ======  =======  =======  =====
Trimmed code                                   1       0       0        6
High-gain gain in band, least                  19.24   17.68   16.97    21.29    dB
High-gain gain at 2.44 GHz                     19.52   18.32   17.60    21.47    dB
S11 in band, high gain                         -13.56  -12.26  -13.61   -11.87   dB
Noise figure, rows (mixer model noisy)         4.23    5.11    3.85     3.31     dB
Noise figure, two-port (mixer model quiet)     4.10    4.96    3.71     3.22     dB
IIP3, high gain                                +0.53   -0.59   -4.10    -0.04    dBm
Low-gain gain at 2.44 GHz                      -0.32   -3.37   -4.33    +2.04    dB
S11 in band, low gain                          -1.76   -1.46   -1.25    -2.36    dB
Noise figure, low gain                         13.04   15.39   14.17    10.17    dB
Low-gain gain change, -40 to -20 dBm           +0.76   +0.93   +1.46    +0.66    dB
Input common mode, high gain                   0.585   0.573   0.557    0.573    V
Input common mode, low gain                    0.735   0.742   0.677    0.689    V
Output common mode, high gain                  1.792   1.613   1.615    1.972    V
Output common mode, low gain                   1.800   1.620   1.620    1.980    V
Supply power, high gain                        4.73    3.89    2.57     5.53     mW
Supply current with pd asserted                0.004   0.006   0.001    0.002    uA
Settling after hg falls (supply current 2 %)   290     334     169      212      ns
Settling after pd is released (2 %)            263     312     447      209      ns
Least mu, 10 to 20 GHz                         1.0018  1.0014  1.0014   1.0022
Output common-mode ratio at 2.44 GHz           0.0016  0.0017  0.0017   0.0016
Gate drive \|v(gp) - v(inp)\| / \|v(inp)\|     1.65    1.73    1.72     1.53
=============================================  ======  ======  =======  =======  =====

The low-gain input is not matched (about 240 Ohm a side), because the low-gain mode exists for large inputs, where sensitivity does not count. The low-gain gain rises with a larger input because the weakly inverted pair's average current grows with the swing, and the 1 dB design target is missed at ss_cold (the project's stretch row lg_compression). Settling is the time after the edge until the supply current stays within 2 % of its settled value (``main`` bench). The output common-mode ratio is the common-mode output over the differential output, and shows how closely the drawn halves match. The extracted capacitance from outn to gp, and from outp to gn, is 1.26 fF beside the drawn 20 fF neutralising capacitors.

IIP3 in low gain was run outside CI with ``make low-gain`` on commit 1017cca (3 min 17 s on three cores), as the ``iip3`` bench with hg = 0 on the extracted core. The bench trims in the mode it runs in, and picked the same code as in high gain at the three corners run.

=============================================  ======  =======  =======  =====
Figure                                         tt      ss_cold  ff_cold  Unit
=============================================  ======  =======  =======  =====
Trimmed code, low gain                         1       0        6
IIP3, low gain                                 -13.27  -15.37   -14.94   dBm
=============================================  ======  =======  =======  =====

The IIP3 row of the specification holds for high gain. In low gain the pair runs in weak inversion at 60 uA a side, so its IIP3 is 11 to 15 dB lower than in high gain, while its gain is about 20 dB lower.

4.3 Tank
--------

The tank frequencies below come from the ``tune`` bench, as the peak of the gain of each code. At the slow corners code 0 lies at 2.370 GHz, under the top of the band, so the trim picks code 0 (an end code) and the gain at 2.480 GHz falls on the skirt of the tank. The largest step sits at code 0 at ff_cold, so the band cannot be raised further without passing 36 MHz there.

=========  =======  =======  =======  ======  ==========  ==========
Corner     f(0)     f(8)     f(15)    Span    Least step  Most step
=========  =======  =======  =======  ======  ==========  ==========
tt         2.503    2.272    2.114    8.43    20.15       33.62
ss_hot     2.369    2.144    1.992    8.65    19.51       32.51
ss_cold    2.370    2.144    1.992    8.67    19.54       32.58
ff_cold    2.646    2.409    2.245    8.19    20.19       34.67
=========  =======  =======  =======  ======  ==========  ==========

Frequencies are in GHz, the span in percent and the steps in MHz. The bits weigh 27.4, 56.2, 107.3 and 216.5 fF per side at tt, within 5 % of binary.

5 Noise-figure convention
=========================

The noise figure is taken from ngspice's .noise analysis of the whole macro, referred to the source EMF, with the two 50 Ohm source resistors held at 290 K at every corner (their instance temperature is set, so the figure is the standard noise figure at every die temperature). The figure of the rows counts the noise of the mixer model's 2 kOhm resistors as part of the load, which makes it stricter than the amplifier's own two-port figure by about 0.1 dB. The two-port figure, with those resistors noiseless, is given beside it in section 4. ngspice's MOS devices are silent in a transient, so no figure here comes from a noisy transient.

6 Typical curves
================

The curves below come from the data files that the benches wrote in run C (section 10) on the extracted core, and were drawn by ``make plots`` (``ophrys/curves.py``). The shaded band is 2.405 to 2.480 GHz.

.. figure:: curves/gain_codes.png

   High-gain gain from the input pins to the mixer input at tt, every tank code (``tune`` bench).

.. figure:: curves/tuning.png

   Tank frequency of every code, the peak of the gain, at the four corners (``tune`` bench). The dashed lines mark the band. The ss_hot curve lies under the ss_cold one.

.. figure:: curves/noise_figure.png

   High-gain noise figure at the trimmed code, mixer model noisy, at the four corners (``trimmed`` bench).

.. figure:: curves/s11.png

   High-gain S11 against 100 Ohm at the trimmed code, at the four corners (``trimmed`` bench).

.. figure:: curves/two_tone.png

   Output spectrum at tt with two tones of -25 dBm at 2.440 and 2.445 GHz, over the coherent 200 ns window (``iip3`` bench). The third-order products lie at 2.435 and 2.450 GHz.

.. figure:: layout.png

   Drawn core, 143 x 244 um.

7 Tester's trim procedure
=========================

The tank code is set once on the tester. The procedure reads the output amplitude at 2.405, 2.4425 and 2.480 GHz for every code and keeps the code whose smallest reading is largest. It is product code (``ophrys/trim.py``), and the ``trim`` bench runs it against the macro as a tester would, in one ngspice transient a corner (``ophrys/instrument.py``).

The steps of the procedure are as follows.

1. Hold hg = 1, pd = 0 and the bias trim at 4, and start from code 15.
2. Set the code pins to the next code, from 0 to 15 in order.
3. Wait 300 ns for the bank to settle.
4. Apply three tone bursts of 8 ns, one after the other, at 2.405, 2.4425 and 2.480 GHz, at -40 dBm available from the 100 Ohm source (8.94 mV peak of EMF). Read the differential output amplitude of each burst over its last 2 ns.
5. After code 15, pick the code whose smallest reading is largest.

The table below gives the settings of the procedure.

=====================================  ==================================================
Setting                                Value
=====================================  ==================================================
Tone level                             -40 dBm available, each tone alone
Settling wait after a code change      300 ns
Burst                                  8 ns, 1 ns edges, read over its last 2 ns
Reading                                dB of output amplitude over source EMF
Reading resolution and noise           0.1 dB steps, 0.05 dB rms (bench, seeded)
Tester's time, 16 codes                5.18 us (16 x (300 + 3 x 8) ns)
Tie rule                               nearest to code 7.5, then the lower code
Refusals                               a missing, non-finite or flat reading
Flag                                   an end code (0 or 15) is reported
=====================================  ==================================================

The bank's switch nodes are held through resistors of up to 400 kOhm, and bit 3 turns on at the step from code 7 to code 8, so the wait was set by measurement at ss_hot: the reading at the wait differs from the same burst read at three times the wait by 0.14 dB with 200 ns, 0.08 dB with 250 ns and 0.05 dB with 300 ns. Each burst's amplitude is found by a least-squares fit of a sine, a cosine and an offset at the tone's frequency over the simulator's own time points (``ophrys/burst.py``). The test time counts the analog procedure only and leaves out the tester's own set-up.

The bench compares the pick with the exhaustive AC sweep of the same macro on the same criterion, run in the same ngspice session. The table below gives its results in run C.

========================================  ======  ======  =======  =======  =====
Figure                                    tt      ss_hot  ss_cold  ff_cold  Unit
========================================  ======  ======  =======  =======  =====
Code picked in the transient              1       0       0        6
Code of the exhaustive AC sweep           1       0       0        6
Code error (row trim, at most 1)          0       0       0        0        steps
End code                                  no      yes     yes      no
Reading at the wait against 3 x wait      0.029   0.051   0.036    0.010    dB
Noiseless reading against AC, worst       0.106   0.145   0.111    0.084    dB
Tester's time                             5.18    5.18    5.18     5.18     us
========================================  ======  ======  =======  =======  =====

The second reading agrees within 0.1 dB at every corner (the project's row trim_settle), which shows that the wait is long enough. The transient reads about 0.1 dB under the AC sweep on every code alike, from the simulator's step size, so the pick is not moved. At the slow corners the pick is code 0, an end code, because the band lies above the tank's range there (section 4.3). The gain row is still met there.

The long record of section 8.3 runs the procedure on the model over 1000 seeded draws of bank unit mismatch and reading noise at each corner.

8 Model
=======

8.1 Equations
-------------

The model (``ophrys/model.py``) describes the drawn core by its differential two-port Y-parameters at every code, from one AC run of the extracted core a corner, with unit current drives at the ports and the outputs fed from vdd through bench inductors. The pair's Gm and output conductance both move with the load, so the two-port is taken without a load and closed outside. The load is built from the datasheet values of section 3, never read from the netlist: each side has the coil (4 nH, series loss 2 pi 2.4425 GHz 4 nH / 10 = 6.14 Ohm), the routing (0.5 Ohm, 25 fF) and the mixer input (2 kOhm, 100 fF), and the differential load is half of one side.

.. code-block:: text

    YL  = 1/2 [ 1/(Rcoil + Rroute + jwL) + 1/Rmix + jw(Cmix + Croute) ]
    Av  = -Y21 / (Y22 + YL)
    Yin = Y11 - Y12 Y21 / (Y22 + YL)
    Vout/Es = Av / (1 + Zs Yin),   Zs = 2 (50 + 1/(jw 100 pF))
    f(code): Im(Y22 + YL) = 0
    F   = 1 + gamma/(1 + A) + 4 Rs/RL + gamma gm,sink Rs

The trim on the model uses the tester's criterion on Vout/Es at the three tones. In the noise formula Rs is 50 Ohm, RL is one side's load resistance at 2.44 GHz (445.5 Ohm), 1 + A is the simulated gate drive, and gamma and the sink term are fitted to the .noise of the whole macro at the same corner: the pair's share of the output noise over the source's gives gamma/(1 + A), and the sinks' share gives the sink term.

8.2 Agreement
-------------

The ``model`` bench runs the core's two-port and the whole macro in one ngspice session a corner and compares the model's trimmed gain at 2.44 GHz with the macro's AC gain at the same code. The table below gives its results in run C.

========================================  ======  ======  =======  =======  =====
Figure                                    tt      ss_hot  ss_cold  ff_cold  Unit
========================================  ======  ======  =======  =======  =====
Model's trim code                         1       0       0        6
Macro's exhaustive trim code              1       0       0        6
Gain at 2.44 GHz, model                   19.520  18.316  17.599   21.481   dB
Gain at 2.44 GHz, transistors             19.515  18.319  17.601   21.466   dB
Error (row model, at most 1)              0.004   0.003   0.003    0.015    dB
Tank frequency of code 8, model           2.2478  2.1220  2.1223   2.3819   GHz
Gain peak of code 8, model                2.2719  2.1439  2.1444   2.4086   GHz
Gain peak of code 8, transistors          2.2718  2.1439  2.1444   2.4085   GHz
Noise figure, model formula               4.38    5.04    4.03     3.76     dB
Noise figure, transistors                 4.23    5.11    3.85     3.31     dB
gamma (fitted)                            1.12    1.96    1.11     0.52
Sink term (fitted)                        0.61    0.61    0.44     0.59
========================================  ======  ======  =======  =======  =====

The model row is met at every corner with more than 60 times margin, because the closure is exact for a linear network and the core's two-port holds everything that the model does not state. The tank frequency where the susceptance crosses zero lies 22 to 27 MHz under the gain peak, because the tank's loaded Q is only about 5 and the coil's series loss turns into a parallel conductance that falls with frequency. The model's own gain peak agrees with the transistors' within 0.1 MHz. The noise formula reads 0.15 to 0.45 dB above the transistors at three corners, because its 4 Rs/RL term assumes a matched input with Gm = 1/Rs. The figure is printed and is not a row.

The planted fault ``tests/faults/coil_parallel_loss.patch`` places the coil's loss resistor across the inductor. The model keeps the stated coil, so the model row catches it: the error is 33.0 to 34.2 dB over the corners in run C.

8.3 Long records
----------------

The records below run outside CI with ``make records``, on commit 1017cca, in 5 min 1 s of wall time on 8 cores. They are written by ``ophrys/records.py`` into the two included tables, which are generated files.

The first record takes the core's two-port at every combination of 1.62, 1.80 and 1.98 V and -40, 27 and 85 C, for the tt process, for ss with res and cap high and for ff with res and cap low (the ``model`` bench with ``--at``), and gives the model's trim code, its gain at 2.44 GHz and least in band at that code, the tank frequency and the gain peak of code 8 against 2.4425 GHz, and the peak of the trimmed code against 2.4425 GHz.

.. include:: records_operating.rst

The trimmed gain stays at 16.97 dB or more over the whole grid, with the least at ss, 1.62 V and -40 C. Supply and temperature move the tank by less than 3 MHz at a process corner, so the trim code does not change with them, and the centre error is set by the process and the passives. At ss with res and cap high the band lies above code 0 at every supply and temperature (the trimmed peak 68 to 73 MHz under 2.4425 GHz), so the trim ends at code 0. Every point met the gain row. The same runs also compare the model with the transistors at every point, and the model row was met at all 27 points (0.0003 to 0.032 dB).

The second record trims the model 1000 times at each locked corner, each time with a new seeded draw of every bank and fixed unit (the kit's MIM area mismatch, 4.7e-3 um / sqrt(area), about 32 aF a 3.4 um unit at tt) and the tester's reading noise of 0.05 dB rms with 0.1 dB steps. The code error is counted against the exhaustive pick of the same draw without reading noise, and the gain is the least in band at the picked code.

.. include:: records_mismatch.rst

No draw of any corner missed by two codes or more, and no draw lost the gain row. At tt, 22 of 1000 draws picked a code next to the exhaustive one, because the weakest readings of codes 1 and 2 lie 0.19 dB apart and the reading noise sometimes decides between them. The least in-band gain over the 1000 draws is still within 0.01 dB of the median. The unit mismatch itself is too small to move a code: one unit of 32 aF on a side of about 1 pF shifts the tank by about 0.04 MHz, against steps of 19.5 MHz or more. The slow corners pick the end code 0 in every draw, as the transistors do.

9 Layout and area
=================

The core is drawn by one Magic script, ``layout/ophrys_core.tcl``, from the kit's device generators. It is clean in KLayout's and Magic's DRC and matches its schematic in LVS, and every row of section 4 runs on its extracted netlist (capacitance only). The bank and fixed tank array sits at the top with its p and n halves mirrored about the centre line and a column of switches between them, the pair and its sinks sit in the middle, and the bias generator sits at the bottom, inside a substrate ring. The outputs are labelled on met5 for the coils, the inputs on met3 at the left and right edges, and the control pins on met2 and met3. The core measures 143 x 244 um, an area of 34936 um2. The coils are not part of the drawn core.

10 Release state
================

Run C is ``make check`` on commit 1017cca, which runs the Python tests, draws the layout and runs ``signoff run`` on both configurations, in 9 min 6 s of wall time on 8 cores. ``signoff/ophrys_core.toml`` judges the drawn core alone (DRC, LVS, extraction, its tuning span at four corners and the planted bank fault) and ended SIGNOFF PASS. ``signoff/ophrys_tank.toml`` judges every row on the whole macro with the extracted core and ended SIGNOFF OPEN, because the low-gain row stands in the pending list. The three planted faults were caught: the bank unit left off its switch by LVS, Cc returned to its own source by the gain row (12.11 dB at ss_cold), and the coil loss placed in parallel by the model row.

The release bars were run with ``signoff run --release`` on commit 309d669. The table below gives the verdicts.

=========================  ==================  =====================
Configuration              signoff run         signoff run --release
=========================  ==================  =====================
ophrys_core                SIGNOFF PASS        SIGNOFF PASS
ophrys_tank                SIGNOFF OPEN        SIGNOFF FAIL
=========================  ==================  =====================

The release run of ophrys_tank fails on the low-gain row alone, because a release allows no open row and the row carries no record of out-of-reach attempts in the locked limits. Every other check of both runs passed, with the same figures as run C.

The pending list holds two rows, each with its best figure:

- The low-gain row is missed at ss_cold (-4.33 dB) and ff_cold (+2.04 dB) against -4 to +2 dB. Three settings of the low-gain current were recorded on the extracted core (45, 70 and 60 uA a side), and the figure spreads 6.4 dB over the corners against a 6 dB window, so no current meets it. The tank, low at the cap-high corners, causes most of the spread, and it cannot be raised because of the largest step at ff_cold.
- At the crossing of ss, 1.62 V and -40 C with res and cap low (``make crossings``, not a locked corner) the tuning span is 7.98 % against 8 %. The same step at ff_cold leaves no room to widen the span.

The stretch rows of the noise figure (4.23 dB against 4 dB) and of the centre frequency (170.7 MHz against 100 MHz) and the design target of low-gain gain change (1.46 dB at ss_cold against 1 dB) are missed and printed by every run. They gate nothing.
