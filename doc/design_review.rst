=========================
ophrys-tank design review
=========================

1 Findings
==========

The plan of the macro was reviewed before design by reading it against the specification and the locked rows, and a second set of cases was raised later on the power-down sequence. The table below keeps every finding with its failing case, its severity, the fix that the circuit or benches carry, and the run or test that covers it. Figures name their run: run A is ``signoff run signoff/ophrys_tank.toml`` on commit ac08168 (schematic), and run B is ``make signoff`` on commit 3252e8a (extracted core), and run C is ``make check`` on commit 1017cca (extracted core, with the model and the trim in the time domain). The rows R10 to R14 come from the review of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The gate drive of the cross-coupled pair was budgeted as 1 + A, while Cgd to the in-phase drain cancels much of it, so gain fell under 14 dB at ss_hot.
     - high
     - Neutralising MIMs Cn of 20 fF (the 80 um device's gate-drain overlap) from each output to the opposite gate, Cc of about 400 fF. A first Cn of 43 fF over-neutralised the pair and made the two-port potentially unstable (see the failures list).
     - ``trimmed`` prints the gate drive: 1.66 at tt and 1.76 at ss_hot in run A. In-band gain 19.53 dB at tt and 19.54 dB at ss_hot.
   * - R2
     - The tuning span fell under 8 % at ff_cold, where the MIM units shrink and the mixer and junction capacitance do not.
     - high
     - The fixed capacitor is 23 unit pairs of the bank's own 3.62 um unit, off switch nodes are held at vdd, and the band was lowered until the first step at ff_cold fell under 36 MHz.
     - ``tune`` at every corner in run A: span 8.08 % at ff_cold, 8.65 % at ss_cold, 8.64 % at ss_hot. The crossings of process and passives are not run yet and are listed in the pending list.
   * - R3
     - A unit sized without the switch's off capacitance gave an LSB of 18 fF and a span of 6.5 to 7 %.
     - high
     - Each unit is sized for its effective step, one 7 um switch a unit pair with both terminals biased at vdd when off.
     - ``tune`` prints the effective step of each bit per side: bit 0 is 24.4 fF and bit 3 195.2 fF at tt in run A.
   * - R4
     - A low-gain current fixed at 1/20 of high gain put the low-gain gain over +2 dB at ff_cold.
     - high
     - The low-gain branch has its own master in the bias block, set from the simulated low-gain gain to 45 uA a side at tt (1/27 of high gain). A first setting of 40 uA missed -4 dB at the slow corners.
     - ``trimmed`` at every corner in run A: -3.22 dB (ss_cold) to +0.35 dB (ff_cold).
   * - R5
     - A model built from a Gm measured under one load misses the transistors by 1.5 to 2 dB.
     - medium
     - The model closes the extracted core's differential two-port Y-parameters, taken at every code without a load, with the stated coil, the routing estimate, the mixer and the source: Av = -Y21 / (Y22 + YL).
     - ``model`` bench at every corner in run C: 0.003 to 0.015 dB from the transistors, with the same trim code. The coil fault moves it by 33 to 34 dB.
   * - R6
     - .noise puts the source resistors at the circuit temperature, so the noise figure reads low when hot.
     - medium
     - The two 50 Ohm source resistors carry temp=16.85 (290 K) at every corner.
     - ``tests/test_noise_pad.py`` runs a matched 6 dB pad through the bench's own balun at 85 C in ngspice and requires 6.73 dB.
   * - R7
     - The low-gain pair compresses at the -20 dBm input of IEEE 802.15.4.
     - medium
     - None beyond the 45 uA low-gain current. The gain now rises, not falls, at -20 dBm (0.94 dB at tt). The 1 dB target is missed at ss_cold (1.35 dB) and is kept in the failures list. No locked row covers it.
     - ``main`` prints ``lg_compression_db`` (the gain at -40 dBm less the gain at -20 dBm) at every corner, judged by the project's stretch row lg_compression. Run C: 1.46 dB of rise at ss_cold with the 60 uA current.
   * - R8
     - A hill-climbing trim stops on plateaus and hides bad readings.
     - medium
     - The procedure reads every code, breaks ties towards the middle, refuses missing, non-finite or flat readings and reports an end-code pick.
     - ``tests/test_trim.py`` with seeded 0.05 to 0.2 dB noise, 0.5 dB quantisation, ties in both orders, NaN and flat input. ``trim`` bench: code error 0 at tt and 1 at ff_cold in run A.
   * - R9
     - A transient of 10 ps steps over 25 us would take about 40 minutes a corner.
     - medium
     - Tones gated into 60 ns windows, a 1 ns step limit between them, the trim searches in one ngspice session.
     - ``doc/runtime.rst``: the ``main`` bench takes about 20 s a corner on the schematic and 113 s on the extracted core, the ``trim`` transient about 5 minutes.
   * - P1
     - Power-down could leave part of the bias running, and no row would notice, because only the restart gain was measured.
     - medium
     - The project row ``pd_current`` holds the settled supply current with pd asserted to 1 uA at every corner.
     - ``main`` in run A: 0.0006 to 0.0051 uA.
   * - R10
     - The two halves of the tank put different MIM plates on the outputs, so the extracted bottom-plate capacitance would sit on a switch node on one side and on outn on the other.
     - high
     - Every bank and fixed unit has its top plate on the switch node or on mid in both halves, and the drawn halves are mirror images.
     - ``trimmed`` prints ``output_cm_ratio`` at 2.44 GHz: 0.0016 at every corner in run B (extracted).
   * - R11
     - mu approached 1 near 10 GHz, the sweep stopped there, and about 14 fF of output-to-opposite-gate coupling would make the two-port potentially unstable near 20 GHz.
     - high
     - The stability sweep runs to 20 GHz with the project row ``stability_wide``. Output and gate nets do not cross in the layout. The extraction then showed 7.3 fF from each input to its own output, which put mu at 0.974, so a 2 um MIM from each output to the opposite input was added.
     - ``stability_wide`` in run B: least mu 1.0014 (ss_cold and ss_hot). The ``coupling`` bench prints 1.26 fF from outn to gp and from outp to gn beside the 20 fF Cn.
   * - R12
     - The noise figure counts the mixer model's noise, which the plan left out.
     - low
     - ``nf_db`` stays as built, and ``nf_twoport_db`` is the same .noise run with the mixer resistors at ``noisy=0``.
     - ``tests/test_noise_pad.py`` checks in ngspice that ``noisy=0`` loads add no noise while the source does. Run B: 4.23 and 4.10 dB at tt, 5.11 and 4.96 dB at ss_hot.
   * - R13
     - The noise figure had 0.22 dB of margin at ss_hot before layout.
     - high
     - Two recorded attempts at a lower sink gm. The second is kept: bottom devices of 60 um at 80 uA a unit and the pair's source raised to 0.55 V.
     - Schematic at commit e012911: 4.11 dB at tt and 4.89 dB at ss_hot. Run B: 4.23 dB at tt and 5.11 dB at ss_hot.
   * - R14
     - The trim bench picks from the same AC table as the exhaustive sweep, so it can hardly miss.
     - medium
     - The ``trim`` bench reads the macro through its pins in one transient a corner: code pins stepped from 0 to 15, a wait of 300 ns after each change, three 8 ns bursts at -40 dBm, amplitudes fitted by the project's own code with seeded reading noise, against the exhaustive AC sweep in the same session. It prints the tester's time (5.18 us).
     - ``trim`` at every corner in run C: code error 0, and the same bursts read at three times the wait agree within 0.051 dB (row trim_settle).
