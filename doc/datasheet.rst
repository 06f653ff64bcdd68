=====================
ophrys-tank datasheet
=====================

1 Description
=============

ophrys-tank is a 2.44 GHz variable-gain low-noise amplifier macro on SKY130 for an IEEE 802.15.4 receiver. It takes the antenna signal through an off-chip balun, AC-coupled, and drives the passive quadrature mixer directly. The input stage is a capacitor cross-coupled common-gate pair: each input pin drives the source of its own nfet_01v8 and, through a MIM capacitor Cc, the gate of the opposite one, so the gate swings against the source and the input is matched with a small current. Cascoded NMOS current sinks take the place of source inductors. A differential LC tank of two lumped 4 nH coils, outside the drawn core, and a 4-bit binary MIM bank set the band. In low gain the sinks keep half of the high-gain current and a res_high_po shunt is switched across the tank, so the low gain is set by the ratio of the shunt to the bias reference's resistor rather than by a current. The tank code is set once on the tester by the trim procedure of section 7, and the high-gain and low-gain modes keep the same code.

The block diagram below shows the two halves of the signal path and the shared bias.

.. code-block:: text

                    vdd                 vdd
                     |                   |
                  coil 4 nH           coil 4 nH          lumped, outside the core
                     |                   |
      outp ----------+--- bank, tank ----+---------- outn   MIM bank, switches at the virtual ground
                     |                   |
                     +--- R/2 --sw-- R/2 +                   shunt, res_high_po halves, pfet switch on in low gain
                     |                   |
                    M1p                 M1n              common-gate pair, nfet_01v8, 80 um
                     |  gp         gn    |               gp: Cc from inn, Cn from outn
      inp -----------+                   +---------- inn   gn: Cc from inp, Cn from outp
                     |                   |
                  sink p              sink n             cascoded nfet_01v8, half the current in low gain
                     |                   |
                    vss                 vss
      bias: constant-gm reference with start-up, 3-bit trim, vg replica, cascode bias, pd and hg decode

The passive quadrature mixer that follows the LNA, ``ophrys_mixer``, is described in section 11. The macro has no clocked logic. The pd and hg decode and the code drivers are static gates in the bias and bank blocks, so there is no logic bench or flow.

The table below gives the main figures at the typical corner (tt, 1.80 V, 27 C) on the extracted core, from run I (section 10).

==========================================  ========  =====
Figure                                      tt        Unit
==========================================  ========  =====
High-gain gain, least in band, after trim   18.58     dB
Noise figure at 2.44 GHz                    4.27      dB
S11, greatest in band                       -13.72    dB
IIP3                                        -0.63     dBm
Low-gain gain at 2.44 GHz                   -2.23     dB
Low-gain S11, greatest in band              -13.14    dB
Supply power, high gain                     4.10      mW
Supply power, low gain                      2.26      mW
Drawn core area                             48280     um2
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
1     0     high gain, about 1.26 mA a side, tank shunt open
0     0     low gain, about 660 uA a side, tank shunt closed, same tank code
x     1     power-down, reference stopped, sink and pair gates at vss, shunt open
====  ====  ================================================================

4 Electrical characteristics
============================

Every figure in this section comes from the drawn core ``ophrys_core``, extracted by Magic with capacitance only, inside the macro with its two lumped coils, in run I (section 10), unless another run is named. The specification allows the low-gain gain, IIP3, trim and power rows to be judged on the schematic. They were judged on the extracted core like every other row. The corners are the four locked ones below.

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

The table below gives every row of the specification with its limit and its worst value over the corners where it is judged. Mismatch rows take fixed-seed samples of the pair, sinks and bank at tt, and the low-gain mismatch row takes 10 samples of the pair, sinks, bank and bias at every corner.

=============================================  ============  ========  ============  ======
Row                                            Limit         Worst     Where         Unit
=============================================  ============  ========  ============  ======
High-gain gain in band after trim (gain)       >= 14         18.05     ss_cold       dB
S11 in band, high gain (s11)                   <= -9         -12.82    ff_cold       dB
Noise figure at 2.44 GHz, high gain (nf)       <= 5.5        5.19      ss_hot        dB
Low-gain gain at 2.44 GHz (gain_low)           -4 to +2      -2.57     ss_cold       dB
                                                             -0.91     ff_cold       dB
IIP3, tones at 2.440 and 2.445 GHz (iip3)      >= -12        -3.92     ss_cold       dBm
Trim code against exhaustive sweep (trim)      <= 1          0         every corner  steps
Supply power, high gain (power)                <= 10         4.10      tt            mW
Tuning span (span)                             >= 8          8.17      ff_cold       %
Least tank step (step_min)                     >= 18         20.46     ss_hot        MHz
Greatest tank step (step_max)                  <= 36         34.69     ff_cold       MHz
Least step, 20 mismatch samples                >= 18         20.95     tt            MHz
Greatest step, 20 mismatch samples             <= 36         34.51     tt            MHz
Gain in band, 10 mismatch samples              >= 14         18.48     tt            dB
Low-gain gain, 10 mismatch samples a corner    -4 to +2      -2.81     ss_cold       dB
                                                             -0.78     ff_cold       dB
Model against transistors (model)              <= 1          0.010     ff_cold       dB
Transient gain, typical (main_typical)         >= 14         18.88     tt            dB
Transient gain after supply ramp (main)        >= 14         18.22     ss_cold       dB
Transient gain after power-down (startup)      >= 14         18.21     ss_cold       dB
Least mu, 0.1 to 10 GHz (stability)            >= 1          1.0125    ss_cold
Noise figure, stretch (nf_stretch)             <= 4          4.27      tt            dB
Code 8 against 2.4425 GHz, stretch (centre)    <= 100        83.4      tt            MHz
Drawn core area (area)                         reported      48280                   um2
=============================================  ============  ========  ============  ======

Every binding row is met at every corner. The centre stretch row is met, and the noise-figure stretch row is missed at tt and stands in the pending list.

The project adds the rows below, judged the same way at every corner. The first four and the last gate CI. The next four are stretch rows, printed met or missed, the last of them the high-gain gain in band of the low-gain row's mismatch samples (gain_mismatch_corners). The sink current spread is judged at tt on the extracted core. On the schematic, with 20 samples at each corner (run N, section 10), it reads 2.04 % at tt, 1.82 % at ss_hot, 2.64 % at ss_cold and 2.39 % at ff_cold.

=============================================  ============  ========  ============  ======
Project row                                    Limit         Worst     Where         Unit
=============================================  ============  ========  ============  ======
Least mu, 10 to 20 GHz (stability_wide)        >= 1          1.0061    ss_cold
Supply current with pd asserted (pd_current)   <= 1          0.0127    ss_hot        uA
Trim reading at 3 x wait (trim_settle)         <= 0.1        0.080     ss_hot        dB
Coupling outn to gp, outp to gn                reported      1.26                    fF
Low-gain gain, centred (gain_low_centred)      -3 to +1      -2.57     ss_cold       dB
                                                             -0.91     ff_cold       dB
Low-gain S11 in band (s11_low)                 <= -8         -10.95    ss_hot        dB
Compression at -20 dBm (lg_compression)        -1 to +1      0.58      ss_cold       dB
High-gain gain, low-gain samples (stretch)     >= 14         17.90     ss_cold       dB
Sink current spread, 20 samples (sink_spread)  <= 3          1.81      tt            %
=============================================  ============  ========  ============  ======

4.2 Figures at every corner
---------------------------

The table below gives the main figures at each corner, with the figures that a receiver designer needs beside the rows. Low-gain figures are taken at the high-gain trim code.

=============================================  ======  ======  =======  =======  =====
Figure                                         tt      ss_hot  ss_cold  ff_cold  Unit
=============================================  ======  ======  =======  =======  =====
Trimmed code                                   4       1       1        9
High-gain gain in band, least                  18.58   18.34   18.05    20.63    dB
High-gain gain at 2.44 GHz                     18.87   18.51   18.22    20.84    dB
S11 in band, high gain                         -13.72  -12.90  -14.02   -12.82   dB
Noise figure, rows (mixer model noisy)         4.27    5.19    3.86     3.27     dB
Noise figure, two-port (mixer model quiet)     4.14    5.03    3.72     3.17     dB
IIP3, high gain                                -0.63   -1.25   -3.92    -1.14    dBm
Low-gain gain at 2.44 GHz                      -2.23   -2.13   -2.57    -0.91    dB
Low-gain gain in the transient, -40 dBm        -2.22   -2.13   -2.57    -0.91    dB
S11 in band, low gain                          -13.14  -10.95  -10.98   -16.18   dB
Noise figure, low gain                         8.88    9.86    8.23     7.26     dB
Low-gain compression, -40 to -20 dBm           0.29    0.28    0.58     0.33     dB
IIP3, low gain (make low-gain, run L)          -6.15   -5.96   -9.11    -6.69    dBm
Input common mode, high gain                   0.498   0.522   0.576    0.558    V
Input common mode, low gain                    0.536   0.563   0.607    0.586    V
Output common mode, high gain                  1.793   1.613   1.615    1.973    V
Output common mode, low gain                   1.796   1.617   1.618    1.976    V
Supply power, high gain                        4.10    3.52    2.52     4.72     mW
Supply power, low gain                         2.26    1.95    1.38     2.60     mW
Supply current with pd asserted                0.0081  0.0127  0.0054   0.0055   uA
Settling after hg falls (supply current 2 %)   200     204     230      184      ns
Settling after pd is released (2 %)            352     484     596      322      ns
Least mu, 0.1 to 10 GHz, both modes            1.0146  1.0135  1.0125   1.0158
Least mu, 10 to 20 GHz, both modes             1.0069  1.0069  1.0061   1.0069
Output common-mode ratio at 2.44 GHz           0.0016  0.0042  0.0005   0.0006
Gate drive \|v(gp) - v(inp)\| / \|v(inp)\|     1.65    1.73    1.74     1.54
=============================================  ======  ======  =======  =======  =====

In low gain the sinks keep half of the high-gain current, so the pair stays in moderate inversion, its Gm follows the constant-gm reference's 1/R more closely than in weak inversion, and the input stays matched (S11 of -10.95 dB or less). The shunt of 14 parallel res_high_po units a half and a 70 um pfet switch loads the tank, so the gain is Gm (R_sh/2 || RL) and follows the ratio of two resistors of the same type. The gain falls slightly with a larger input: the gain at -20 dBm lies 0.28 to 0.58 dB under the gain at -40 dBm (the project's stretch row lg_compression, within 1 dB either way), where the weakly inverted pair of the earlier design expanded by up to 1.46 dB. The supply power in low gain is taken over 100 ns before the low-gain tone of the ``main`` bench, and in high gain before the first tone. Settling is the time after the edge until the supply current stays within 2 % of its settled value (``main`` bench); the low-gain windows open 700 ns after hg falls. The output common-mode ratio is the common-mode output over the differential output, and shows how closely the drawn halves match. The extracted capacitance from outn to gp, and from outp to gn, is 1.26 fF beside the drawn 20 fF neutralising capacitors.

The low-gain gain spreads 1.66 dB over the four corners in run I. Over the four corners and the seven crossings of the crossings document (run J) it spreads 2.31 dB, from -2.90 dB at ss, 1.62 V, -40 C with res high and cap low to -0.59 dB at ff, 1.98 V, -40 C with res low and cap high, within the design target of 2.5 dB (3.21 dB in runs D and E, before the bias block was matched). The resistor corner moves it 0.87 to 1.08 dB: by the sizes, about two thirds of the shunt (its poly halves, not the switch's 30 Ohm) follows R, and the tank's own loss does not, while the pair's Gm follows 1/R of the reference closely, because the reference's small device runs at the pair's current per square and length. Device mismatch of the pair, sinks, bank and bias moves it by -2.81 to -0.78 dB over 10 fixed-seed samples at each corner (run I, locked row gain_low_mismatch), where the old reference of K = 4 gave -4.05 dB in one sample at ss_cold (run G, on commit 514c58f). The same samples keep the high-gain gain in band at 17.90 dB or more (ss_cold). Both modes move together because the bias currents do. The constant-gm reference now runs at K of about 160 with an I R drop of 134 mV at ss_cold, and its mirrors are long, so the sink current varies 1.8 to 2.6 % (standard deviation over mean, 20 samples a corner, run N on the schematic).

IIP3 in low gain was run outside CI with ``make low-gain`` on commit 86c6fae (run L, 5 min 6 s of wall time on four workers), as the ``iip3`` bench with hg = 0 on the extracted core. The bench trims in the mode it runs in, and picked code 7 at tt and code 11 at ff_cold (4 and 9 in high gain) and code 1 at the slow corners, as in high gain, so these figures are at the low-gain pick, while the macro keeps the high-gain code in use. The IIP3 row of the specification holds for high gain. In low gain, with half the current in the pair, the IIP3 is 4.7 to 5.6 dB lower than in high gain (-9.11 dBm at ss_cold, still above the -12 dBm of the row), while its gain is about 20 dB lower.

4.3 Tank
--------

The tank frequencies below come from the ``tune`` bench of run I (section 10), as the peak of the gain of each code. The bank unit is 3.28 um (3.36, 3.31 and 3.30 um for bits 0 to 2) and the fixed tank holds 19 unit pairs. Code 8 lies 83.4 MHz under 2.4425 GHz at tt, and the trim picks code 4 at tt, code 1 at ss_hot and ss_cold and code 9 at ff_cold, so no corner ends on an end code. At the seven crossings of the crossings document (run J) it picks code 4 at ff, 1.62 V, 85 C with typical passives, code 1 at the three crossings with cap high and code 9 at the three with cap low.

=========  =======  =======  =======  ======  ==========  ==========
Corner     f(0)     f(8)     f(15)    Span    Least step  Most step
=========  =======  =======  =======  ======  ==========  ==========
tt         2.602    2.359    2.195    8.49    20.98       34.46
ss_hot     2.473    2.234    2.074    8.79    20.46       34.05
ss_cold    2.480    2.238    2.077    8.83    20.58       34.37
ff_cold    2.738    2.491    2.324    8.17    21.43       34.69
=========  =======  =======  =======  ======  ==========  ==========

Frequencies are in GHz, the span in percent and the steps in MHz. The largest step sits at code 0 at ff_cold, where the MIM is low and the capacitance that does not track it weighs most. That step is about f0 times the span over 6.45, so under the 36 MHz limit the band can only be raised further at the cost of span at ff_cold. The failures document, section 1, compares the unit sizes tried.

The bits weigh 25.26, 50.56, 101.59 and 202.78 fF per side at tt. The table below gives each bit's departure from its binary weight, against the least-squares LSB of the four bits (``tune`` bench).

=========  ======  ======  ======  ======
Corner     Bit 0   Bit 1   Bit 2   Bit 3
=========  ======  ======  ======  ======
tt         -0.33   -0.26   +0.20   +0.00
ss_hot     -0.38   -0.35   +0.25   +0.01
ss_cold    -0.31   -0.32   +0.24   -0.00
ff_cold    -0.30   -0.16   +0.14   +0.01
=========  ======  ======  ======  ======

The departures are in percent. With 20 mismatch samples of the pair, sinks and bank at each corner (run I at tt and ``signoff sim signoff/ophrys_tank.toml tune --samples 20`` at the other three corners on the same commit), the least step is 20.44 MHz (ss_hot), the largest 34.74 MHz (ff_cold), the span at ff_cold 8.16 % or more, and every bit stays within 0.52 % of its binary weight. The units of bits 0 to 2 are a little larger than the rest, because those bits carry more fixed parasitic per unit (switch edges, gate and bias wiring). The open shunt switch adds its junction and overlap capacitance to the tank in high gain.

5 Noise-figure convention
=========================

The noise figure is taken from ngspice's .noise analysis of the whole macro, referred to the source EMF, with the two 50 Ohm source resistors held at 290 K at every corner (their instance temperature is set, so the figure is the standard noise figure at every die temperature). The figure of the rows counts the noise of the mixer model's 2 kOhm resistors as part of the load, which makes it stricter than the amplifier's own two-port figure by about 0.1 dB. The two-port figure, with those resistors noiseless, is given beside it in section 4. ngspice's MOS devices are silent in a transient, so no figure here comes from a noisy transient.

6 Typical curves
================

The curves below come from the data files that the benches wrote in run K (section 10) on the extracted core, and were drawn by ``make plots`` (``ophrys/curves.py``). The shaded band is 2.405 to 2.480 GHz.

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

   Drawn core, 151 x 261 um.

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

The bank's switch nodes are held through resistors of up to 400 kOhm, and bit 3 turns on at the step from code 7 to code 8, so the wait was set by measurement at ss_hot: the reading at the wait differs from the same burst read at three times the wait by 0.14 dB with 200 ns, 0.08 dB with 250 ns and 0.05 dB with 300 ns. With the raised band, the same comparison at 300 ns reads 0.080 dB at ss_hot in run K, within the 0.1 dB of the project's row trim_settle. Each burst's amplitude is found by a least-squares fit of a sine, a cosine and an offset at the tone's frequency over the simulator's own time points (``ophrys/burst.py``). The test time counts the analog procedure only and leaves out the tester's own set-up.

The bench compares the pick with the exhaustive AC sweep of the same macro on the same criterion, run in the same ngspice session. The table below gives its results in run K (section 10).

========================================  ======  ======  =======  =======  =====
Figure                                    tt      ss_hot  ss_cold  ff_cold  Unit
========================================  ======  ======  =======  =======  =====
Code picked in the transient              4       1       1        9
Code of the exhaustive AC sweep           4       1       1        9
Code error (row trim, at most 1)          0       0       0        0        steps
End code                                  no      no      no       no
Reading at the wait against 3 x wait      0.039   0.080   0.056    0.008    dB
Noiseless reading against AC, worst       0.088   0.137   0.128    0.073    dB
Tester's time                             5.18    5.18    5.18     5.18     us
Time points of the transient              121961  115174  124728   128535
========================================  ======  ======  =======  =======  =====

The second reading agrees within 0.1 dB at every corner (the project's row trim_settle), which shows that the wait is long enough. The transient reads about 0.1 dB under the AC sweep on every code alike, from the simulator's step size, so the pick is not moved. No corner picks an end code (section 4.3).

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

The ``model`` bench runs the core's two-port and the whole macro in one ngspice session a corner and compares the model's trimmed gain at 2.44 GHz with the macro's AC gain at the same code, in high gain with the shunt open. The table below gives its results in run K (section 10).

========================================  ======  ======  =======  =======  =====
Figure                                    tt      ss_hot  ss_cold  ff_cold  Unit
========================================  ======  ======  =======  =======  =====
Model's trim code                         4       1       1        9
Macro's exhaustive trim code              4       1       1        9
Gain at 2.44 GHz, model                   18.869  18.508  18.211   20.853   dB
Gain at 2.44 GHz, transistors             18.867  18.515  18.215   20.843   dB
Error (row model, at most 1)              0.002   0.007   0.005    0.010    dB
Tank frequency of code 8, model           2.3361  2.2125  2.2166   2.4661   GHz
Gain peak of code 8, model                2.3590  2.2336  2.2382   2.4913   GHz
Gain peak of code 8, transistors          2.3591  2.2338  2.2383   2.4914   GHz
Noise figure, model formula               4.36    5.06    4.03     3.69     dB
Noise figure, transistors                 4.27    5.19    3.86     3.27     dB
gamma (fitted)                            1.20    2.05    1.13     0.56
Sink term (fitted)                        0.55    0.57    0.43     0.53
========================================  ======  ======  =======  =======  =====

The model row is met at every corner with about 100 times margin, because the closure is exact for a linear network and the core's two-port holds everything that the model does not state. The tank frequency where the susceptance crosses zero lies 21 to 25 MHz under the gain peak, because the tank's loaded Q is only about 5 and the coil's series loss turns into a parallel conductance that falls with frequency. The model's own gain peak agrees with the transistors' within 0.1 MHz. The noise formula reads 0.09 to 0.42 dB above the transistors at three corners, because its 4 Rs/RL term assumes a matched input with Gm = 1/Rs. The figure is printed and is not a row.

The planted fault ``tests/faults/coil_parallel_loss.patch`` places the coil's loss resistor across the inductor. The model keeps the stated coil, so the model row catches it: the error is 33.4 to 35.1 dB over the corners in run K.

8.3 Long records
----------------

The records below run outside CI with ``make records``, on commit 86c6fae (run M), in 7 min 19 s of wall time on 8 cores. They are written by ``ophrys/records.py`` into the two included tables, which are generated files.

The first record takes the core's two-port at every combination of 1.62, 1.80 and 1.98 V and -40, 27 and 85 C, for the tt process, for ss with res and cap high and for ff with res and cap low (the ``model`` bench with ``--at``), and gives the model's trim code, its gain at 2.44 GHz and least in band at that code, the tank frequency and the gain peak of code 8 against 2.4425 GHz, and the peak of the trimmed code against 2.4425 GHz.

.. include:: records_operating.rst

The trimmed gain stays at 17.76 dB or more over the whole grid, with the least at ff, 1.62 V and 85 C. Supply and temperature move the tank by 6.3 to 10.6 MHz at a process corner. At tt the band's centre falls between codes 4 and 5, so the trim picks code 5 at -40 C and code 4 or 5 elsewhere, and the trimmed peak lies 0.6 to 28.9 MHz above 2.4425 GHz. At ss with res and cap high the trim picks code 1 at every supply and temperature, off the end code (the trimmed peak 3.6 MHz under to 6.3 MHz over 2.4425 GHz), and at ff with res and cap low it picks code 9. Every point met the gain row. The same runs also compare the model with the transistors at every point, and the model row was met at all 27 points (0.0004 to 0.021 dB).

The second record trims the model 1000 times at each locked corner, each time with a new seeded draw of every bank and fixed unit (the kit's MIM area mismatch, 4.7e-3 um / sqrt(area), about 31 aF a 3.28 um unit at tt) and the tester's reading noise of 0.05 dB rms with 0.1 dB steps. The code error is counted against the exhaustive pick of the same draw without reading noise, and the gain is the least in band at the picked code.

.. include:: records_mismatch.rst

No draw of any corner missed by two codes or more, and no draw lost the gain row. Where two codes give nearly the same weakest reading, the reading noise decides between them: at tt (codes 4 and 5) 694 of 1000 draws picked the code next to the exhaustive one, at ss_hot (codes 0 and 1) 481, of which 250 picked the end code 0, and at ff_cold 18. The least in-band gain over the 1000 draws is still within 0.16 dB of the median at every corner (18.23 against 18.33 dB at ss_hot). At ss_cold no draw missed the exhaustive code. The unit mismatch itself is too small to move a code: one unit of 31 aF on a side of about 0.9 pF shifts the tank by about 0.04 MHz, against steps of 20.4 MHz or more.

9 Layout and area
=================

The core is drawn from the kit's device generators by Magic scripts in ``layout/``: one Tcl file a block (``bias.tcl``, ``pairsinks.tcl`` for the pair and its sinks, ``banktank.tcl`` for the bank and fixed tank, ``shunt.tcl`` for the low-gain shunt), a short file of shared drawing helpers (``helpers.tcl``) and a top file (``ophrys_core.tcl``) that places the blocks and wires the channels between them. ``make layout`` draws it in an emptied folder. It is clean in KLayout's and Magic's DRC and matches its schematic in LVS, and every row of section 4 runs on its extracted netlist (capacitance only).

The bank and fixed tank array sits at the top with its p and n halves mirrored about the centre line and a column of switches between them. The shunt sits under it, its two halves of res_high_po units mirrored about the centre line and its pfet switch and driver on the line. The pair and its sinks sit in the middle, and the bias generator sits at the bottom, inside a substrate ring. The outputs are labelled on met5 for the coils, the inputs on met3 at the left and right edges, and the control pins on met2 and met3. The core measures 150.6 x 320.6 um, an area of 48280 um2. The blocks measure 99.4 x 92.0 um (bank and tank), 44.1 x 10.9 um (shunt), 59.8 x 62.1 um (pair and sinks) and 142.3 x 127.1 um (bias), as drawn on commit fc3cc4e. The raised band changed the bank's unit sides and turned two more fixed unit pairs into fillers, inside the same cell outline. The coils are not part of the drawn core.

Blocks that did not change in the low-gain change draw the same geometry as before. ``layout/xor.py`` flattens each named cell of two GDS files and XORs them layer by layer. Against the GDS that ``make layout`` drew at commit 6d7fa2d, the layout before the low-gain change, the command ``klayout -zz -r layout/xor.py -rd a=OLD.gds -rd b=build/layout/ophrys_core.gds -rd cells=bias,pairsinks,banktank,shunt`` printed ``pairsinks: equal``; ``bias`` differs by its split high-gain master and the lgon decode, ``banktank`` by two fixed unit pairs turned into fillers (met4 only, 16.8 um2), and ``shunt`` is new. The split into one file a block, commit fa6838a, drew ``bias``, ``pairsinks``, ``banktank`` and the whole ``ophrys_core`` equal to commit 6d7fa2d by the same command.

10 Release state
================

Every run named here is on the extracted core. Runs D to H are on commit 514c58f, before the bias block was matched and the band raised, and are kept for comparison: run D is ``signoff run --release`` on both configurations, run E is ``make crossings``, run F is ``make low-gain``, run G is ``signoff sim signoff/ophrys_tank.toml trimmed --corner ss_hot,ss_cold,ff_cold --samples 10`` and run H is ``make records``.

The present design was run as below. Commit 86c6fae holds the same circuits and drawn geometry as commit fc3cc4e, and adds only documents and the pending list.

===  ========  ==========================================================================
Run  Commit    Command
===  ========  ==========================================================================
I    fc3cc4e   ``signoff run`` of both configurations, ``-j 2`` for ``ophrys_tank``
J    86c6fae   ``make crossings`` (the crossings document)
K    86c6fae   ``signoff run --release`` of both configurations
L    86c6fae   ``make low-gain``
M    86c6fae   ``make records``
N    86c6fae   ``signoff sim signoff/ophrys_tank.toml bias --corner tt,ss_hot,ss_cold,ff_cold --samples 20 --schematic``
O    9d8433a   ``signoff run signoff/ophrys_rx.toml -j 4`` (the receiver front end, section 11)
P    9d8433a   ``make rx-band`` (the receiver's gain over the band, section 11.6), started on this commit
Q    be66bf9   ``.ci/run`` on a clean clone with an empty HOME (``make check``)
===  ========  ==========================================================================

Commit 9d8433a adds the mixer and the receiver's configuration and leaves the LNA's circuits and layout as in run K. Run K is the release of the LNA. ``signoff/ophrys_core.toml`` judges the drawn core alone (DRC, LVS, extraction, the LEF abstract, its tuning span at four corners and the planted bank fault) and ended SIGNOFF PASS in 31 s. ``signoff/ophrys_tank.toml`` judges every row on the whole macro with the extracted core and ended SIGNOFF PASS in 20 min 45 s of wall time and 123 core-minutes on 8 cores: 23 of 23 specification and project rows met, and the three planted faults caught, Cc returned to its own source by the gain row (13.20 dB at ss_cold), the shunt's switch driven by the wrong phase of the decode by the gain row (1.66 dB at ss_cold) and the coil loss placed in parallel by the model row (35.06 dB at ss_hot). The bank unit left off its switch is caught by LVS in the core's run. Every figure that run K wrote into its table of values equals the figure of run I within 0.1 %, so the figures of section 4 hold for both.

The table below gives the verdicts.

=========================  =====================  =====================  ==============
Configuration              Run D, with --release  Run K, with --release  Run I
=========================  =====================  =====================  ==============
ophrys_core                SIGNOFF PASS           SIGNOFF PASS           SIGNOFF PASS
ophrys_tank                SIGNOFF PASS           SIGNOFF PASS           SIGNOFF PASS
=========================  =====================  =====================  ==============

``signoff/ophrys_rx.toml`` ended SIGNOFF PASS in run O, in 26 min 17 s of wall time on four workers beside ``make rx-band``: 9 of 9 rows met and the planted swap of the Q phases caught. In run Q, the whole of CI, all three configurations ended SIGNOFF PASS in 29 min 19 s, with 10 of 10 receiver and mixer rows met, the noise estimate printed and the two stretch rows of the LO drive printed as missed. It was not run with the release bars, because the mixer is not drawn yet and the pending list names it.

CI runs ``make check``, which runs the same configurations without the release bars and prints the pending list. No row of the specification is open. The pending list holds the figures still missed that no locked row gates, each with its best figure:

- The tuning span at the crossings of ss, 1.62 V and -40 C with cap low is 7.93 % with res low and 7.94 % with res high, against 8 % (run J). The crossings of ff, 1.98 V and -40 C with cap high reach a largest step of 35.72 MHz, which leaves no room to widen the span.
- The stretch row of the noise figure reads 4.27 dB against 4 dB at tt (run I).
- The pair's gate drive reads 1.54 at ff_cold against the design target of 1.6 (run I). No row of the specification judges it.

11 Passive quadrature mixer
===========================

11.1 Design
-----------

``ophrys_mixer`` is a double-balanced passive mixer with four LO phases of 25 % duty (0, 90, 180 and 270 degrees). Each RF input is connected in turn, one phase at a time, to the four baseband nodes through nfet_01v8 switches: rfp to bbip, bbqp, bbin and bbqn in phases 0, 90, 180 and 270, and rfn to bbin, bbqn, bbip and bbqp. Each baseband node is charged twice a period with the same sign, holds the average of the RF voltage over its window on a MIM hold capacitor and carries no DC current. The LNA's outputs sit at vdd, so the mixer takes them through 1 pF MIM coupling capacitors, and the switch side takes the next stage's common mode (0.5 V) through the closed switches. A 40 fF MIM from each input to vss brings the mixer's input capacitance to the 100 fF that the LNA's tank is centred with.

Each LO phase is buffered by an AND gate (NAND and inverter) and two inverters, so the 25 % pulse reaches the switch gates as a pulse, not as its 75 % complement, and pd holds every gate low. The block files are ``cells/mixer_switches.spice``, ``cells/lo_drivers.spice`` and ``cells/ophrys_mixer.spice``, with estimated wire loads until the mixer is drawn.

The table below gives the devices.

=========================  =================================================  ==============================================
Device                     Size                                               Purpose
=========================  =================================================  ==============================================
Switches, 8                nfet_01v8, 2.8 / 0.15 um                           480 Ohm at tt, 940 at ss_hot, 270 at ff_cold
Coupling, 2                cap_mim_m3_1, 22 x 22 um                           about 1 pF a side
Input trim, 2              cap_mim_m3_1, 4.3 x 4.3 um                         about 40 fF a side
Hold, 4                    cap_mim_m3_1, 24 x 24 um                           about 1.2 pF a node
Gate buffer, each phase    NAND 1.5/1.5, inverters 2.5/1.2, 6/2.5, 12/4.5 um  pfet/nfet widths, fan-out near 2
=========================  =================================================  ==============================================

The switch resistances are DC figures with the source at 0.5 V and the gate at vdd.

With a switch resistance R_sw, a baseband admittance Y_BB = 1/R_L + j 2 pi f_IF C_BB a node and x = 2 R_sw Y_BB, the conversion gain is 0.90 / (1 + x) and the input impedance of each side is R_sw (1 + x) / (0.19 + x). The simulated switches conduct for less than their 25 %, because the gate must rise about 1.1 V above vss before a switch with its source at 0.5 V turns on, so the mixer's input reads about 1.5 times the equation's value at tt.

11.2 Pins
---------

The mixer has the pins below.

=======================  =========  ============================================================  ==============
Pin                      Direction  Function                                                      Level
=======================  =========  ============================================================  ==============
rfp, rfn                 input      RF from the LNA's outp and outn, AC-coupled inside            about vdd
lo0, lo90, lo180, lo270  input      LO phases of 25 % duty from the synthesizer's divider         CMOS
bbip, bbin, bbqp, bbqn   output     baseband I and Q, into the next stage's virtual ground        0.5 V
pd                       input      power-down, 1 = every LO phase held low, every switch open    CMOS
vdd, vss                 supply     supply of the LO buffers, and ground                          1.62 to 1.98 V
=======================  =========  ============================================================  ==============

11.3 Benches
------------

The next stage is modelled on each baseband output as 10 kOhm into a 0.5 V virtual ground with 0.5 pF, and each LO phase comes from a pulse of 25 % at half swing through 200 Ohm. Its edges are tanh-shaped, 24 ps from 10 to 90 % as a 30 ps linear ramp's, so that ngspice meets no breakpoint at the 16 edges of every period. Run O used pulse sources with 30 ps ramps. The receiver bench (``ophrys/rxbench.py``) runs one ngspice session a corner. A reference circuit, the extracted LNA with the bench balun and the 2 kOhm and 100 fF model load, is loaded second: it trims the tank code on the tester's criterion, gives the LNA's gain into the model load at 2.440 GHz by AC, the LNA's two-port noise figure with the load quiet, and R_sw from a DC probe of a second mixer with phases 0 and 180 held closed. The session then returns to the receiver (the extracted LNA at that code, the mixer and the next stage) and runs one two-tone transient: LO 2.4325 GHz, tones at 2.440 and 2.445 GHz at -25 dBm each, 100 ns of settling and a 400 ns window that holds whole periods of every tone, product and the LO on a 2.5 MHz grid. With Q on the delayed phase the wanted tones sit at -7.5 and -12.5 MHz in I + jQ and their images at +7.5 and +12.5 MHz. Each third-order product (IF 2.5 and 17.5 MHz) is referred to the input through the gain at its own IF, from a one-pole fit of 1/G^2 in f^2 through the two tones' gains. LO leakage is the power at the LO frequency in the 100 Ohm source resistance, on the antenna side of the balun's coupling.

The mixer's own bench drives it from 570 Ohm a side (the LNA's output resistance without the mixer) with seven small tones at 1.25 to 30 MHz above the LO. It holds pd asserted over a first 400 ns window and releases it at 450 ns for a second window of 800 ns, and prints the input impedance of a side at each offset, the image rejection at 7.5 and 12.5 MHz, the conversion gain with and without pd, and the switch gate's edges and duty. Its image row is held in each of 10 fixed-seed mismatch samples at tt.

11.4 Rows at every corner
-------------------------

The figures below come from run Q (``.ci/run`` on a clean clone of commit be66bf9), on the extracted LNA core with its trimmed code and the mixer's schematic. The mixer's rows are the project's own. The configuration ended SIGNOFF PASS, and the planted swap of the 90 and 270 degree phases at the Q switches was caught by the mixer's image row without mismatch (-81.8 to -71.0 dB at the four corners). Run O, on commit 9d8433a with pulse sources for the LO, gave the receiver gains and the LNA's gain into the mixer within 0.1 dB of these and the IIP3 within 0.35 dB, and also ended SIGNOFF PASS.

=========================================================  =============  ========  ========  ========  ========  =====
Row                                                        Limit          tt        ss_hot    ss_cold   ff_cold   Unit
=========================================================  =============  ========  ========  ========  ========  =====
Receiver gain to I, the smaller at IF 7.5 and 12.5 MHz     >= 14          16.97     15.62     15.68     18.47     dB
Receiver gain to Q, the smaller at IF 7.5 and 12.5 MHz     >= 14          16.97     15.62     15.68     18.47     dB
Receiver gain to I at IF 7.5 MHz                                          17.03     16.02     15.92     18.48     dB
Image rejection in I + jQ                                  >= 25          100.5     79.8      79.6      82.9      dB
LNA gain into the mixer less its gain into the model load  -1 to +1       +0.08     +0.90     +0.45     -0.81     dB
LNA gain into the model load at 2.440 GHz (AC)                            18.87     18.51     18.22     20.84     dB
Receiver IIP3, the worse product                           >= -12         -3.99     -9.20     -10.05    -0.89     dBm
LO leakage at the antenna                                  <= -60         -130.3    -122.0    -123.0    -132.5    dBm
LO supply power                                            <= 2.5 at tt   2.27      1.70      1.69      2.76      mW
Gain drop with pd asserted and the LO running              >= 40          237.8     221.3     237.9     245.5     dB
Mixer image rejection from 570 Ohm a side                  >= 25          74.8      60.5      63.0      76.1      dB
Noise figure, estimate                                                    5.21      7.27      5.46      3.63      dB
Trimmed tank code                                                         4         1         1         9
=========================================================  =============  ========  ========  ========  ========  =====

The mixer's image rejection from 570 Ohm a side reads 39.2 to 52.9 dB over the 10 mismatch samples at tt (limit 25 dB). The gain drop with pd asserted is read on the mixer's own bench, where the LNA is replaced by its output resistance, because a receiver transient with pd asserted would double the bench's time. The LNA's Thevenin source is the same in both states, so the ratio of the two baseband outputs is the drop of the receiver's gain, less the small rise of the LNA's gain into an open load. The leakage is set by mismatch, which the corner runs do not include.

The noise figure is an estimate and gates nothing, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds to the LNA's two-port noise factor at 2.44 GHz, from .noise with the model load quiet, the baseband nodes' own term: each node carries 4kT (R_L || 2 R_sw), two nodes on I, referred to the source's 4kT 100 Ohm through the gain from the source EMF to I, taken as half the pin gain. A noisy input impedance at the LNA's output would count the same noise twice and is not used.

11.5 Input impedance and LO drive
---------------------------------

The table below gives the mixer's input on its own bench (parallel resistance and capacitance of one side) and its switch-gate pulse, from run Q.

=====================================  ========  ========  ========  ========  =====
Figure                                 tt        ss_hot    ss_cold   ff_cold   Unit
=====================================  ========  ========  ========  ========  =====
Input resistance at 1.25 MHz           2513      5142      3602      1591      Ohm
Input resistance at 7.5 MHz            2530      4810      3526      1622      Ohm
Input capacitance at 7.5 MHz           87.5      93.1      94.6      80.3      fF
Input resistance at 12.5 MHz           2486      4269      3306      1633      Ohm
Conversion gain at 7.5 MHz             -1.53     -2.77     -1.97     -0.99     dB
Gate pulse at half swing               27.9      24.8      29.2      28.2      %
Gate rising edge, 10 to 90 %           30.3      38.9      35.9      25.6      ps
Gate falling edge, 90 to 10 %          25.6      33.8      28.2      21.0      ps
=====================================  ========  ========  ========  ========  =====

The design targets of 25 +- 2 % for the pulse and 30 ps for the edges are missed at some corners and listed in the pending list. A narrower pulse at tt and at the cold corners would narrow ss_hot's further, where a pulse that kept the switches closed for 18 % of the period cost 3 dB of receiver gain.

11.6 Gain over the band
-----------------------

The curve below gives the receiver's gain to I at IF 7.5 MHz with the LO and both tones moved together across the band (tone 1 at 2.405, 2.420, 2.440, 2.460 and 2.475 GHz), at the tank code that the trim picks for the band, from run P (``make rx-band``, started on commit 9d8433a). The circuits did not change during the run, but the runs that started after the receiver deck dropped its KLU option (commit b79f9e7) ran on Sparse 1.3.

.. image:: curves/receiver_band.png

Over the band and the four corners (20 transients) the receiver's gain to I and Q, the smaller of the two tones, reads 15.29 dB or more (ss_hot with tone 1 at 2.475 GHz), the LNA's gain into the mixer stays within -0.89 and +0.92 dB of its gain into the model load, the IIP3 reads -10.15 dBm or more, the image rejection 73.3 dB or more and the LO leakage -120.9 dBm or less. The run took 46 min of wall time on 8 workers, and ``make rx-band`` reports an error because ``signoff sim`` holds the LO power row, which is judged at tt only, at every corner (2.79 mW at ff_cold).
