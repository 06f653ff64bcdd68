=========================
ophrys-tank design review
=========================

1 Findings
==========

The plan of the macro was reviewed before design by reading it against the specification and the locked rows, and a second set of cases was raised later on the power-down sequence. The table below keeps every finding with its failing case, its severity, the fix that the circuit or benches carry, and the run or test that covers it. Figures name their run: run A is ``signoff run signoff/ophrys_tank.toml`` on commit ac08168 (schematic), and run B is ``make signoff`` on commit 3252e8a (extracted core), and run C is ``make check`` on commit 1017cca (extracted core, with the model and the trim in the time domain). Run D is ``signoff run --release`` on both configurations on commit 514c58f (extracted core, with the low-gain shunt drawn), and run E is ``make crossings`` (``tune``, ``trimmed`` and ``main`` at the seven crossings) on the same commit. Run I is ``signoff run`` of both configurations on commit fc3cc4e (extracted core, with the matched bias and the raised band), run J is ``make crossings`` on commit 86c6fae, which holds the same circuits, run K is ``signoff run --release`` of both configurations on commit 86c6fae, and run N is ``signoff sim signoff/ophrys_tank.toml bias --corner tt,ss_hot,ss_cold,ff_cold --samples 20 --schematic`` on the same commit. The rows R10 to R14 come from the review of the first cut, R15 and R16 from the review of the drawn core, L1 to L4 from the review of the low-gain change B1 to B5 from the review of the margins change and M1 to M5 from the review of the passive quadrature mixer; D1 records the design chosen for low gain. For the mixer, run O is ``signoff run signoff/ophrys_rx.toml -j 4`` on commit 9d8433a (extracted LNA core, mixer schematic) and run P is ``make rx-band``, started on the same commit.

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
     - ``trimmed`` at every corner in run A: -3.22 dB (ss_cold) to +0.35 dB (ff_cold). The current setting was later replaced by the ratio design (R15, D1).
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
     - ``main`` prints ``lg_compression_db`` (the gain at -40 dBm less the gain at -20 dBm) at every corner, judged by the project's stretch row lg_compression. Run C: 1.46 dB of rise at ss_cold with the 60 uA current. With the pair at half the high-gain current (L1), run D reads 0.23 to 0.54 dB of compression, and the row now holds 1 dB either way.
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
   * - R15
     - The low-gain spread comes from the bias, not from the tank: at -40 C with the resistor and capacitor corners swapped the extracted low-gain gain read -4.33 to -0.74 dB at ss and +0.46 to +2.04 dB at ff, so process and supply moved it 4.6 dB, the resistor corner 1.1 to 2.9 dB and the capacitor corner 0.5 to 0.7 dB. The weakly inverted pair's gm followed a current set to about 1/(mu Cox R^2).
     - high
     - Low gain by a ratio (D1). The failures document keeps the weak-inversion spread with its cause.
     - ``gain_low`` at every corner in run D: -1.24 (tt), -1.32 (ss_hot), -2.35 (ss_cold), +0.22 dB (ff_cold), 2.57 dB of spread. The four swapped-passives corners in run E: -0.90, -2.66, +0.54 and -0.89 dB.
   * - R16
     - The bank sits about five codes low, so the slow corners trim at the end code 0 and the centre stretch row is missed.
     - medium
     - Not fixed in this change. The shunt's switch adds off capacitance, which was met by removing two fixed unit pairs (21 now), so the bank sits about where it did (code 8 at 2.261 GHz at tt against 2.272 GHz in run C): end code 0 at ss_hot and ss_cold and code 5 at ff_cold. The band was raised later with B1: code 8 at 2.359 GHz at tt and codes 4, 1, 1 and 9 in run I.
     - ``tune`` and ``trimmed`` at every corner in run D: code 8 lies 181.2 MHz under 2.4425 GHz at tt (stretch row centre, missed and listed), the ``trim`` bench flags the end code at ss_hot and ss_cold. Run E: end code 0 at three of the seven crossings.
   * - L1
     - A quarter of the high-gain current cannot carry -20 dBm at the cold corners: about 1 to 1.3 dB of compression and S11 of -7 to -8 dB at ss_cold with res high.
     - high
     - The sinks keep half of the high-gain current in low gain: the high-gain master is split into two halves of 8 fingers, of which the base half stays on in low gain, beside the 60 uA branch, about 660 uA a side at tt.
     - ``main`` in run D: the low-gain gain falls by 0.23, 0.24, 0.54 and 0.27 dB from -40 to -20 dBm (stretch row lg_compression, within 1 dB either way). Low-gain S11 in run D: -14.44, -11.80, -11.26 and -15.03 dB (stretch row s11_low, -8 dB), and -11.00 to -15.60 dB at the crossings in run E. Low-gain supply power 2.63 mW at tt.
   * - L2
     - The ratio cancels the resistor corner but not the part of the bias current's spread that the constant-gm law does not explain, estimated at about 3 dB.
     - medium
     - The reference current that sets the low-gain branch was measured first (``op`` of the bias on the schematic at -40 C with the passives held, scratch decks not kept): 8.28 uA at ss and 1.62 V against 9.06 uA at ff and 1.98 V, where the constant-gm law puts ff under ss. At ff the current rose from 7.40 to 9.06 uA over the supply range, mostly from the start-up kick leaking at 1.98 V; the sense device was widened from 1 to 4 um (7.40 to 8.44 uA). A cascoded reference does not fit under 1.62 V at ss_cold, where the PMOS diode takes 1.19 V, and 1 um mirrors barely changed the supply share. A reference built of the shunt's unit widened the spread (2.96 against 2.62 dB) and was reverted (failures document). The shunt halves are res_high_po units of the reference resistor's width.
     - ``gain_low`` and ``gain_low_centred`` at the four corners in run D (2.57 dB of spread) and the seven crossings in run E. Over all eleven the spread is 3.21 dB (-2.66 dB at ss, 1.62 V, -40 C with res high and cap low, to +0.54 dB at ff, 1.98 V, -40 C with res low and cap high), over the 2.5 dB target, and stands in the pending list with its cause.
   * - L3
     - The switch must be a pfet_01v8, because both its terminals sit at vdd, and its on-resistance and off-state loading conflict at ss and 1.62 V.
     - medium
     - A pfet_01v8 of 70 um (14 fingers) with its gate driven to vss through an inverter from the decode's lgon, about 30 Ohm across at tt, counted in the halves. 130 um cost 107 MHz and 0.5 % of span at ff_cold on the schematic, so the smaller switch was kept and two fixed unit pairs removed from the tank.
     - ``tune`` in run D: span 8.35, 8.60, 8.64 and 8.08 %, steps 19.37 to 33.86 MHz. ``trimmed``: high-gain gain 16.86 dB or more. ``stability`` and ``stability_wide`` in both modes: least mu 1.0104 and 1.0051 (ss_cold). The span at the two ss, cap-low crossings of run E (7.85 and 7.86 %) is missed and listed.
   * - L4
     - The shunt follows hg within a gate delay while the sink bias settles later, so for a while after each change the gain is neither mode's.
     - low
     - The settling after hg falls and after pd is released is measured at every corner, and the ``main`` bench opens its low-gain windows 700 ns after hg falls and its restart window 1.5 us after pd is released. pd opens the switch (lgon is the NOR of hg and pd) and stops the currents.
     - ``main`` in run D: supply current within 2 % 60 to 103 ns after hg falls and 211 to 469 ns after pd is released; transient low-gain gain -1.23, -1.32, -2.36 and +0.22 dB, equal to the AC figure within 0.01 dB; current with pd asserted 0.0007 to 0.006 uA.
   * - D1
     - Design choice for low gain: the mode's gain must hold -4 to +2 dB at every corner by a ratio rather than by a current.
     - high
     - Chosen: the plan's design (architecture, sections 1, 3, 4 and 5), half of the high-gain current in moderate inversion, so Gm follows 1/R of the constant-gm reference more closely than in weak inversion (about R^-1.3 as built), and a switched res_high_po shunt across the tank, Av = Gm (R_sh/2 || RL). It keeps the input near a match and the pair out of compression at -20 dBm (L1). Other ways were not built: a lower current alone is the weak-inversion design of R15, and a switched attenuator at the input would add its switches' loss and capacitance to the input in high gain, where the noise figure has 0.39 dB of margin at ss_hot.
     - The rows of R15, L1 and L3. The planted fault ``tests/faults/shunt_wrong_phase.patch`` (the switch driven by the wrong phase of the decode, shunt closed in high gain) is caught by the gain row in run D: 1.87 dB at ss_cold.
   * - B1
     - The band cannot be raised to 2.38 to 2.47 GHz within the locked step and span rows, and the bits are 2.5 to 3.6 % off their binary weights in the largest step.
     - high
     - Bits 0 to 2 have units of their own, a little larger (3.36, 3.31 and 3.30 um against 3.28 um), because they carry more fixed parasitic per unit. Then the unit was cut from 3.40 to 3.28 um and the fixed pairs from 21 to 19, which raises code 8 from 2.261 to 2.359 GHz at tt. Three unit sides and two probes with 18 pairs are recorded in the failures document, section 1.
     - ``tune`` at every corner in run I: bit departures -0.38 to +0.25 % (within 0.52 % over 20 mismatch samples at each corner), span 8.49, 8.79, 8.83 and 8.17 %, steps 20.46 to 34.69 MHz (34.74 MHz with mismatch at ff_cold), code 8 83.4 MHz under 2.4425 GHz at tt (stretch row centre, met). ``trimmed`` and ``trim`` in run I: codes 4, 1, 1 and 9, code error 0. Run J: codes 1 to 9 at the crossings, none an end code. The span at the two ss, cap-low crossings (7.93 and 7.94 %) is missed and listed, and the ff, cap-high crossings reach 35.72 MHz. ``stability`` and ``stability_wide`` in run K, at codes 0 and 15 and at the trimmed code in high gain and at the trimmed code in low gain: least mu 1.0125 and 1.0061 (ss_cold).
   * - B2
     - Cutting the non-tracking capacitance lowers the reachable band, and halving the shunt's switch raises the low gain by about 2.2 dB.
     - medium
     - The shunt's 70 um switch and the fixed layout around the bank were kept. The non-tracking capacitance, estimated from f(0) of run I at tt, ss_hot and ff_cold with 4 nH a side and the MIM factors of the review's fit (1.168 and 0.854), is about 0.32 to 0.34 pF a side. It is an estimate, not a separate measurement.
     - ``tune`` at cap high and cap low in runs I and J (f(0) 2.473 to 2.738 GHz over the corners). ``gain_low`` in run I: -2.23, -2.13, -2.57 and -0.91 dB.
   * - B3
     - At K = 4 the bias budget does not reach 3 %: the reference's pair offset and its own mirror inside the loop give 3.5 to 3.8 %.
     - medium
     - A constant-gm reference of K about 160, its large device (1280/1 um) in weak inversion and its small device (16/2 um) at the low-gain pair's current per square, so I R is 134 mV at ss_cold (166 mV at tt), and every mirror after it with L of 2 or 3 um. The bias block was redrawn with the reference's devices interleaved and the mirrors in common-centroid groups with dummies.
     - ``bias`` in run N: sink current spread (standard deviation over mean, 20 samples) 2.04 % at tt, 1.82 % at ss_hot, 2.64 % at ss_cold and 2.39 % at ff_cold, and 1.81 % at tt on the extracted core in run I (project row sink_spread, 3 %). ``gain_low_mismatch`` in run I: -2.81 to -0.78 dB over 10 samples at each corner, against -4.05 dB in run G. ``main`` in run I: start-up and restart rows met, supply current within 2 % 184 to 230 ns after hg falls and 322 to 596 ns after pd is released (588 ns or less at the crossings in run J), against the 0.7 to 1.1 us that the review estimated.
   * - B4
     - A lower gm/I in the shared PMOS mirrors takes XPrep out of saturation at ss_hot.
     - medium
     - The mirrors reach about 1 % by area at the old current density rather than by a lower gm/I: L of 2 or 3 um and W L of 64 to 384 um2, apart from the trim DAC's bit devices. XPrep sits 44 mV from triode at ss_hot (37 mV before, ``op`` of the schematic, scratch deck not kept).
     - ``trimmed`` at ss_hot in run I: gate drive 1.73, noise figure 5.19 dB against 5.5 dB. ``bias`` in run N: room above vg 162 mV or more at ss_hot and 134 mV or more at ss_cold over 20 samples.
   * - B5
     - A strongly inverted reference stops tracking the moderately inverted low-gain pair.
     - medium-low
     - As B3: the reference's small device runs at the pair's current per square and length.
     - ``gain_low`` at the four corners in run I and the seven crossings in run J: 2.31 dB of spread (-2.90 to -0.59 dB), within the 2.5 dB target (3.21 dB in runs D and E). The resistor corner moves it 0.87 to 1.08 dB (crossings document, section 3).
   * - M1
     - The mixer's gain and input equations held only near zero IF. With C_bb sized for a 20 MHz baseband pole (5 to 9 pF), Zin at 7.5 MHz falls to about 1.4 kOhm and the LNA's gain into the mixer falls 0.8 to 1.6 dB against the model load.
     - high
     - Both equations budgeted with Y_BB = 1/R_L + j 2 pi f C_bb. The simulated mixer then showed that the hold capacitor matters less than the LO pulse: the switches conduct for less than 25 % of the period, so Zin near the LO is about 1.5 times the equation's value. C_bb was cut from 2.5 to 1.2 pF a node (2.5 pF cost 0.8 dB at 12.5 MHz at ss_hot), the switches are 2.8 um (about 480 Ohm at tt, 270 Ohm at ff_cold, in place of the 550 to 600 and 315 Ohm first planned), and a 40 fF MIM a side brings the mixer's input capacitance to the model's 100 fF.
     - ``receiver`` row lna_into_mixer in run O: +0.06 dB at tt, +0.88 dB at ss_hot, +0.46 dB at ss_cold and -0.86 dB at ff_cold. ``mixer`` prints Zin from 2.5 to 30 MHz: 2.53 kOhm and 88 fF at 7.5 MHz at tt, 1.59 kOhm at ff_cold and 4.84 kOhm at ss_hot.
   * - M2
     - Two receiver transients a corner would push CI past 30 minutes, at 5 to 7.5 minutes a transient.
     - high
     - One two-tone transient a corner carries every receiver row. The model-load reference is an AC analysis of a second circuit in the same ngspice session. The planted fault and the mismatch row sit on the mixer's own short bench. One corner was timed first: 103,000 points took 12 min, so the configuration runs at reltol 1e-3 (78,000 points, gain within 0.02 dB and IIP3 within 0.25 dB of reltol 1e-4 at tt). CI on commit 71df7c2 still took 37 min 36 s, so the LO phases became smooth pulses without breakpoints (50,000 points) and the configuration runs at a lower priority beside the LNA's configurations (failures document, section 2).
     - The runtime document, section 5, and ``.ci/run`` on a clean clone.
   * - M3
     - With Q on the delayed phase, a tone above a low-side LO lands at -IF in I + jQ, so reading the wanted tone at +IF would fail a correct mixer and pass the 90/270 swap.
     - medium
     - The wanted bins are -7.5 and -12.5 MHz and the images +7.5 and +12.5 MHz. ``ophrys/baseband.py`` is tested with a synthetic quadrature pair of known sign in both orders.
     - ``tests/test_baseband.py``. The planted swap of the 90 and 270 degree phases at the Q switches is caught by the ``mixer_image`` row of the mixer's short bench in run O, and by its row without mismatch, ``mixer_image_corners``, from commit be66bf9. ``receiver`` row image in run O: 80.3 dB or more at every corner.
   * - M4
     - The LO power counted only the switch gates, about 0.3 mW.
     - medium
     - The whole chain's CV^2 f is budgeted, against 2.5 mW at tt. The chain of each phase runs at a fan-out near 2 for 103 ps pulses.
     - ``receiver`` row lo_power in run O: 2.27 mW at tt (1.70 mW at ss_hot, 1.69 mW at ss_cold and 2.75 mW at ff_cold, printed).
   * - M5
     - A noisy Zin at the LNA's output would count the mixer's noise twice and leave out the baseband nodes' own noise.
     - low
     - The estimate adds to the LNA's two-port noise factor (mixer model quiet) the switch term 4kT (R_L || 2 R_sw) of the baseband nodes, referred to the source through the gain from the source EMF to I. R_sw comes from a DC probe of the mixer with phases 0 and 180 held closed, in the reference circuit.
     - ``receiver`` row nf_estimate (printed, gates nothing) in run O: 5.22 dB at tt, 7.29 dB at ss_hot, 5.47 dB at ss_cold and 3.63 dB at ff_cold.
