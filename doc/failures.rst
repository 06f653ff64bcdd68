======================
ophrys-tank failures
======================

1 Design failures
=================

Each failure met while the macro was built is listed with its cause and its fix. The figures come from the benches named, on the schematic unless the entry names an extracted run.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The sink's bottom device sat in triode (70 mV across it) in the first pair and sink trial, with the whole macro drawing 1 mA in place of 2.4 mA.
     - A cascode gate of 0.8 V left no room under a cascode that needs about 0.7 V of Vgs at 1.2 mA.
     - A wide-swing cascode bias in the bias block puts ncas near 1.23 V at tt and the bottom device 0.13 V above its Vdsat.
   * - The bias start-up stuck in a low state at ss_cold (1.45 uA a unit).
     - The first kick device pulled the PMOS gate line to the NMOS gate line, which can settle with both low.
     - The kick now pulls the PMOS gate line to vss until the reference conducts.
   * - The pair's source fell to 0.38 V at ss_cold, below the 0.45 V the sink stack needs.
     - The constant-gm current falls by a third at ss_cold, and the replica's I R level shift with it.
     - A clamp in the vg replica holds its source at the Vgs of a wide weak-inversion device, which takes over at the cold corners.
   * - The two-port had mu of -0.14 at 10 GHz at tt (code 0, high gain).
     - The neutralising capacitors were 43 fF, twice the 20 fF gate-drain overlap of the 80 um device, so the cross-coupled outputs fed positive feedback to the gates.
     - Cn of 20 fF. mu is then 1.004 with the outputs open, and the stability bench keeps the mixer input on the outputs as in use (least mu 1.0048, ss_cold).
   * - The gate resistors simulated at 12.9 kOhm, not 40 kOhm.
     - res_high_po at 0.35 um width is about 1 kOhm per um of length, not the 3.3 kOhm assumed.
     - 40 um long resistors, about 40 kOhm.
   * - The bank's steps alternated between 20 and 33 MHz.
     - One bias resistor of one length per bit gave every bit the same fixed poly capacitance, so the low bits were light.
     - The resistor length doubles with the bit, so each unit pair carries the same parasitic.
   * - The first tank step was 36.1 MHz at tt and 36.8 MHz at ff_cold, over the 36 MHz limit.
     - With a binary bank the first step is about f0 times the span over 6.6, so at ff_cold, where the MIM is low and the band high, a span of 8 % forces it near 36 MHz.
     - The band was lowered with two more fixed unit pairs (23) and a 3.62 um unit, for 35.2 MHz and a span of 8.08 % at ff_cold.
   * - The low-gain gain missed -4 dB at ss_hot (-4.08 dB) and ss_cold (-4.10 dB).
     - 40 uA a side left the weakly inverted pair too little gm where the reference current is lowest.
     - 45 uA a side at tt (9 fingers on the low-gain master): -3.22 to +0.35 dB over the corners.
   * - The noise figure read 0.12 to 0.17 dB high at the four corners.
     - ngspice 45 adds 27 C to a resistor's own temp, so temp=16.85 put the source resistors at 317 K in place of 290 K.
     - temp=-10.15, with an ngspice test of a 6 dB pad at 85 C and of the source alone at -40 C.
   * - The noise figure had 0.22 dB of margin at ss_hot (5.28 dB) before layout, and 4.54 dB at tt against the 4 dB stretch row.
     - The sink bottom devices (120 um, l = 1 um, about 0.24 V of overdrive) contributed 0.79 of the noise factor of 2.84 at tt and 0.83 of 3.37 at ss_hot, from .noise of the whole macro at code 0 (scratch decks on the schematic).
     - Three sizes were tried. Attempt 1 was the current sink with 80 um bottom devices (4.25 dB at tt, 5.01 dB at ss_hot). Attempt 2 was 60 um at twice the master current, the replica source raised to 0.55 V and the cascode gate raised with it (4.10 dB at tt, 4.87 dB at ss_hot, XPrep 37 mV from triode at ss_hot). Attempt 2 is kept. A longer bottom device needs headroom that the 1.62 V supply does not leave, so it was not tried.
   * - The first extracted core put the tank 200 MHz low at tt, with a span of 7.0 % at ff_cold and a least step of 14.5 MHz (``signoff run`` on commit b0272b3).
     - The bank's switch nodes coupled to each other (up to 9 fF from left3 to right3), and left2 coupled 13 fF to mid, which is a virtual ground. Both add to the off capacitance of a bit and make the steps depend on the other bits.
     - The bank array was redrawn with shielded channels, one switch per track and each bias feed on its own, so every coupling between different switch nodes is under 0.3 fF. The unit was then shrunk from 3.62 to 3.4 um so that the largest step at ff_cold stays under 36 MHz.
   * - The extracted two-port had a least mu of 0.974 from 10 to 20 GHz at ss_cold.
     - About 7.3 fF from each input to its own output, mostly drain-to-source coupling inside the 16-finger common-gate devices.
     - A 2 um MIM (9.5 fF) from each output to the opposite input cancels it for the differential signal. Least mu from 10 to 20 GHz is then 1.0014 or more.
   * - The extracted low-gain gain fell to -8.8 dB at ss_cold.
     - With the tank low at the slow corners, 2.44 GHz sits on the skirt of the tank in low gain.
     - The tank was re-centred as far as the largest step allows, and the low-gain current raised from 45 to 60 uA. The figure still spread 6.4 dB over the corners against a 6 dB window. The tank was not the main cause (next entry).
   * - The extracted low-gain gain spread 6.4 dB over the corners, -4.33 dB at ss_cold and +2.04 dB at ff_cold against -4 to +2 dB, after three settings of the low-gain current.
     - The low-gain pair ran in weak inversion at 60 uA a side, where gm = I/(n VT) follows the current, and the constant-gm loop sets that current to about 1/(mu Cox R^2). The ``trimmed`` bench at -40 C with the resistor and capacitor corners swapped showed process and supply moving the figure 4.6 dB, the resistor corner 1.1 to 2.9 dB and the capacitor corner (the tank) only 0.5 to 0.7 dB. A change of the current moves every corner together, so it cannot narrow the spread.
     - Low gain by a ratio: the sinks keep half of the high-gain current (the base half of the high-gain master and the 60 uA branch, about 660 uA a side at tt), so the pair stays in moderate inversion and its Gm follows 1/R of the reference, and a switched res_high_po shunt of the reference resistor's type loads the tank (``cells/shunt.spice``). On the extracted core the figure spreads 2.57 dB over the four corners (-2.35 dB at ss_cold to +0.22 dB at ff_cold) and 3.21 dB with the seven crossings (section 4).
   * - The reference current rose 22 % from 1.62 to 1.98 V at ff and -40 C with the passives held (7.40 to 9.06 uA), where the constant-gm law predicts almost no change; it also put the ss against ff ratio at -40 C (8.28 against 9.06 uA) far from the 1/(mu Cox) law.
     - The start-up sense device (1 um wide) could not hold the start node low against the long pull-up at 1.98 V and -40 C, so the kick device conducted and added current into the reference while it ran.
     - The sense device was widened to 4 um, four times the pull-up's worst current: 7.40 to 8.44 uA over the same supply range (``op`` runs of the bias on the schematic, scratch decks not kept). The rest of the supply share comes from the channel-length modulation of the 0.5 um mirrors: 1 um mirrors barely changed it, and a cascoded reference does not fit, because the PMOS diode takes 1.19 V of the 1.62 V supply at ss_cold (its gate at 0.43 V). Both were left out.
   * - A reference resistor built of ten series units of the shunt's unit (w = 1.41 um, l = 1.88 um), so that its heads and temperature coefficient match the shunt's, widened the low-gain spread over the four corners to 2.96 dB from 2.62 dB (``trimmed`` on the schematic).
     - The short units' head resistance moves the other way from the body over the corners, and the reference's loop gain to it is not the shunt's.
     - The reference keeps its single long resistor. The remaining resistor share of the spread is listed with its figure in section 4.
   * - A 130 um shunt switch (the plan's size for 20 Ohm at ss) lowered the tank by 107 MHz at tt and cut the span at ff_cold from 8.18 to 7.65 % (``tune`` on the schematic).
     - Its drain and source junctions and its gate overlap sit on the outputs in high gain and do not track the MIMs.
     - A 70 um switch, about 30 Ohm across at tt, with its on-resistance counted in the shunt's halves and two fixed unit pairs removed from the tank (21 pairs).
   * - The first drawn shunt, with units of 0.51 um, put the low-gain gain at -1.68 dB at tt and -2.76 dB at ss_cold on the extracted core, 1 dB under the centre of the window.
     - The halves, 14 units of 0.51 um in parallel, came out lower in resistance than the centre of the window needs; the share of the heads in a short unit's resistance was not known before the extraction.
     - Units of 0.7 um: -1.24 dB at tt and -2.35 dB at ss_cold, extracted (run D).
   * - The sink current varied 16.6 % (standard deviation over the mean, 20 fixed-seed mismatch samples, ``bias`` bench on the schematic at ss_cold), and the low-gain gain read -4.05 dB in one of ten samples at ss_cold on the extracted core.
     - The constant-gm reference ran at K = 4 with an I R drop of only 57 mV at ss_cold, so the offset of its pair moved the current by about 2 dV / (I R), an error of its own PMOS mirror reached the current doubled inside the loop, and the 0.5 um mirrors after it added about 4.5 % each.
     - A reference at K of about 160, its large device (1280/1 um, 128 fingers) in weak inversion and its small device (16/2 um) at the low-gain pair's current per square, so I R is n VT ln K (134 mV at ss_cold, 166 mV at tt) and a mirror error inside the loop is divided by about ln K. Every mirror after it has L of 2 or 3 um and about 1 % of mismatch by area at the old current density, which keeps XPrep 44 mV from triode at ss_hot (37 mV before). The ``bias`` bench then reads 1.94 % (ss_hot) to 2.71 % (ss_cold) over 20 samples. The split at ss_cold, from the same samples, is 2.14 % in the reference, 1.07 % in the copy, 1.02 % in the trim DAC, 1.15 % from the distribution to the base master and 0.92 % from the master to the sink. Three sizes were tried first with scratch decks on the schematic, not kept: K = 100 at L of 2 um needed 3200 um2 of reference device and put 28 pF on vp; a small device of 8/1 um left 3.77 % in the reference alone; a large device of 800/1 um gave only 120 mV of I R at ss_cold. A 0.35 um wide reference resistor gave 2.77 % and no gain, so the shunt unit's width of 1.41 um was kept.
   * - The tank could not reach the band at the capacitor-high corners: f(0) was 2.361 to 2.386 GHz at ss_hot, ss_cold and the cap-high crossings, so the trim picked the end code 0 there, and code 8 lay 181.2 MHz under 2.4425 GHz at tt, over the 100 MHz stretch row (run D, extracted core, 3.4 um units and 21 fixed pairs).
     - The band had been set with 2 MHz of room under 36 MHz at ff_cold and about 0.1 % of span there, and the fixed MIM carried more capacitance than that margin needs. The bits were also 2.5 to 3.6 % off their binary weights, which cost about 1 MHz of the largest step. At a given span the largest step is a fixed share of f(0) (about 1.25 % at a span of 8.09 %), so it is f(0) at ff_cold, 5.2 % above tt, that the 36 MHz row bounds.
     - Bits 0 to 2 got units of their own, a little larger, which puts every bit within 0.4 % of its binary weight at every corner. Then the unit was cut and two fixed pairs removed (19 pairs), which keeps the ratio of bank to total capacitance while cutting the total. The unit side was chosen from the three sizes below; 3.28 um is kept (code 8 at 2.359 GHz at tt, f(0) 2.473 GHz at ss_hot, trim codes 1 to 9 at every corner and crossing).
   * - One fixed pair fewer (18 pairs, 3.24 um units) put the largest step at 35.83 MHz at ff_cold and 35.70 MHz at tt (span 8.27 % and 8.61 %, f(8) 2.4019 GHz at tt), under 1 MHz from the 36 MHz row. 18 pairs with 3.20 um units (bits 3.28, 3.23 and 3.22 um), which lowers the span again, gave 35.62 MHz at ff_cold and 35.52 MHz at tt (span 8.19 % and 8.53 %, f(8) 2.4184 GHz at tt). ``tune`` without mismatch on the extracted core, probes not kept.
     - Removing a pair both raises the band (about 1.3 %) and widens the span, so the largest step grows by about 4 %. A smaller unit takes back span but raises the band further, and 3.20 um is the least unit the array is drawn for.
     - 19 pairs are kept. The mismatch rows need about 1 MHz of room under 36 MHz at ff_cold.
   * - Raising the band with a 3.24 um unit (3.32, 3.27 and 3.26 um for bits 0 to 2) and 19 fixed unit pairs put code 8 at 2.376 GHz at tt, but left a span of only 8.09 % at ff_cold (``tune`` at four corners, extracted core).
     - At ff_cold the largest step is about f0 times the span over 6.45, so with that step held under 36 MHz a higher band can only be bought with span. The capacitance that does not track the MIM (about 0.38 pF a side) is largest in proportion there, where the MIM is low.
     - A 3.28 um unit (3.36, 3.31 and 3.30 um for bits 0 to 2) with the same 19 pairs gives back 16 MHz of band for span: code 8 at 2.359 GHz at tt, a span of 8.17 % and a largest step of 34.69 MHz at ff_cold. A 3.32 um unit reached 8.24 % but put code 8 at 2.343 GHz, 0.35 MHz inside the centre row. The three sizes are compared in the table below.
   * - The receiver's gain at ss_hot read 11.46 dB at 12.5 MHz with the first mixer (2.3 um switches, about 590 Ohm at tt as first planned, 2.5 pF hold capacitors), against 14 dB (``receiver`` bench, one run a corner, extracted LNA).
     - The switches reach 1.17 kOhm at ss_hot, and the LO chain's pulses there conducted for only 18 % of the period. The hold capacitors then set a baseband pole that cost 1.5 dB between 7.5 and 12.5 MHz.
     - Switches of 4 um with a chain sized for wider pulses lifted ss_hot to 15.42 dB but pulled the mixer's input down to 1.33 kOhm at ff_cold, where the LNA then read 1.55 dB under its gain into the model load. 2.8 um switches with 1.2 pF hold capacitors meet both rows (15.56 dB at ss_hot, -0.86 dB at ff_cold in run O).
   * - The first LO chain widened its 25 % input pulse to 27 to 31.5 % at the switch gates, and a chain retuned without junction areas narrowed ss_hot to 21.8 % once the areas were given.
     - Each stage's rising and falling delays differ, the difference adds along the chain, and the pulse of 103 ps is short against stages that run at ss_hot's slow edges.
     - Every stage runs at a fan-out near 2, with junction areas on every device. The chain now gives 24.8 % at ss_hot and 27.9 to 29.2 % elsewhere (run Q). The duty target is missed and listed (section 4).
   * - The mixer's input capacitance read about 52 fF a side against the 100 fF of the model load, which moved the LNA's gain into the mixer by up to 0.6 dB through the tank's tuning.
     - The switches, their wiring and the coupling MIM's bottom-plate estimate make about 60 fF, and the trim centres the tank with 100 fF.
     - A 40 fF MIM from each input to vss brings the mixer to 88 to 97 fF at 7.5 MHz.

The three unit sizes tried with 19 fixed unit pairs gave the figures below, from ``signoff sim signoff/ophrys_tank.toml tune`` at the four corners on the extracted core of commit fc3cc4e with the sizes changed. The bits stayed within 0.4 % of their binary weights in every case, and 3.28 um is kept.

=====  =========  =======  =======  =======  ======  ==========  ==========
Unit   Corner     f(0)     f(8)     f(15)    Span    Least step  Most step
=====  =========  =======  =======  =======  ======  ==========  ==========
3.24   tt         2.6180   2.3755   2.2116   8.41    20.96       34.30
3.24   ss_hot     2.4884   2.2496   2.0895   8.71    20.47       33.92
3.24   ss_cold    2.4949   2.2542   2.0931   8.76    20.59       34.25
3.24   ff_cold    2.7534   2.5083   2.3412   8.09    21.40       34.51
3.28   tt         2.6024   2.3591   2.1951   8.49    20.98       34.46
3.28   ss_hot     2.4732   2.2338   2.0736   8.79    20.46       34.05
3.28   ss_cold    2.4795   2.2383   2.0771   8.83    20.58       34.37
3.28   ff_cold    2.7375   2.4914   2.3241   8.17    21.43       34.69
3.32   tt         2.5868   2.3429   2.1787   8.56    20.99       34.60
3.32   ss_hot     2.4580   2.2181   2.0579   8.86    20.46       34.17
3.32   ss_cold    2.4643   2.2225   2.0613   8.90    20.58       34.49
3.32   ff_cold    2.7217   2.4747   2.3071   8.24    21.45       34.86
=====  =========  =======  =======  =======  ======  ==========  ==========

The unit side is in um, the frequencies in GHz, the span in percent and the steps in MHz.

2 Bench failures
================

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The main bench picked code 7 where the trimmed bench picked code 8.
     - Its trim sweep ran at the operating point of the supply ramp, with vdd at 0 V.
     - The ramp starts from a parameter that holds the supply up during the sweep and is set to 0 before the transient.
   * - The main bench read the high-gain gain 4 dB under the AC figure.
     - Gear integration with a 1 ns step limit damped the tank between steps.
     - Trapezoidal integration, as ngspice defaults, reads 0.6 dB under the AC gain.
   * - The trim transient read the tone bursts up to 1.04 dB off the AC sweep at tt, with the tank about 70 MHz low.
     - With the default truncation-error tolerance ngspice took about 11 time points a period inside the bursts.
     - The trim deck sets trtol=0.05 (0.05 dB worst error at trtol 0.1, 0.02 dB at 0.03, 0.008 dB with a fixed 4 ps step, all at tt and code 1). The step limit of 1 ns between bursts is kept.
   * - A settling wait of 200 ns after each code change left the tester's reading 0.14 dB away from the same burst read at three times the wait, at ss_hot.
     - Bit 3 turns on at the change from code 7 to code 8, and its switch nodes discharge through 400 kOhm hold resistors.
     - The wait is 300 ns, which gives 0.05 dB at ss_hot (0.08 dB at 250 ns).
   * - The ``trimmed`` bench stopped with "vector input_cm_hg_v is not available" after the common-mode levels were added.
     - The levels were defined in the plot of an ``op`` and printed after later analyses, which each start a new plot.
     - Each mode's levels are printed right after its own ``op``.
   * - The model bench's noise run stopped with "RHS invalid" while ngspice still exited with 0.
     - ngspice refuses .noise under a save list and then reports a missing vector only as an error line.
     - The deck deletes the save list before the noise run, and the bench fails on any error line in the log.
   * - The ``main`` bench read a 1.1 dB gain expansion at -20 dBm in low gain at ss_hot, which the AC gain and a finer step did not show.
     - With the default truncation-error tolerance ngspice took too few points a period inside the large tone's window.
     - The deck sets trtol=0.05, as the trim deck does: 0.23 to 0.52 dB of change over the corners on the schematic.
   * - After the shunt was added, the ``main`` bench's low-gain windows read the gain before the bias had settled from the hg change.
     - The switch follows hg within a gate delay, but the sink bias settles in 60 to 110 ns after hg falls (supply current within 2 %).
     - The low-gain windows open 700 ns after hg falls, and the settling is printed at every corner (the hg event of the settle post-processing).
   * - The mixer's short bench stopped with a singular matrix at rfn.
     - The negative side's source resistor ended on a node of its own rather than on the pin.
     - The resistor ends on rfn.
   * - The mixer's power-down window read only about 40 dB under the running gain.
     - The window followed the running one, and the held baseband charge decayed into it with the 30 ns time constant of the next stage.
     - pd is asserted over the first window and released at 450 ns, so the baseband starts empty. The drop now reads over 200 dB.
   * - The receiver transient took 12 min at tt for 103,000 points, with the trim sweep and the reference's AC beside it.
     - Device evaluation of the extracted LNA (624 MOS, 1.5 ms an iteration) sets the time, at 4.7 iterations a point at reltol 1e-4. KLU gave no gain over Sparse 1.3, and tanh-edged LO sources saved 23 % of the time over the first 50 ns (they were taken up later, see below).
     - The receiver's configuration runs at reltol 1e-3 (78,000 points, 29,000 iterations in place of 48,000 for the first 50 ns, gain within 0.02 dB and IIP3 within 0.25 dB of reltol 1e-4 at tt), and ``make check`` runs it beside the LNA's configurations.
   * - A ``setcirc 1`` after sourcing the reference circuit left the session on the reference.
     - ngspice numbers its circuits newest first, so the circuit loaded first is number 2.
     - The receiver deck returns with ``setcirc 2``.
   * - ``.ci/run`` on a clean clone of commit 71df7c2 took 37 min 36 s, against 30 min, with all three configurations ended SIGNOFF PASS. The LNA's rows took 1932 s in place of about 1064 s.
     - ``make check`` ran the receiver's configuration on four workers at the LNA's priority, so twelve simulations shared eight cores. Each receiver transient kept 78,000 points, most of them at the 16 breakpoints a period of the LO's pulse sources, and the planted fault reran the ten mismatch samples of the mixer.
     - The LO phases are smooth pulses, a B-source with tanh edges of 24 ps from 10 to 90 % (as the 30 ps ramp's), so the transient keeps 50,000 points (receiver gain within 0.07 dB and the LNA's gain into the mixer within 0.03 dB of the pulse sources at tt and ss_hot). The receiver's configuration runs at nice 10 on four workers with its transients listed first, and the fault is aimed at the mixer's image row without mismatch, which reruns four runs. ``.ci/run`` on a clean clone of commit be66bf9 (run Q) then took 29 min 19 s.


3 Layout failures
=================

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The first assembly of the core shorted pd to vss in LVS.
     - The top level reused the pair block's rectangle procedure, which adds that block's centre offset, so every top-level pin landed 29.9 um to the right.
     - The top level has its own drawing procedures.
   * - A block redrawn in a used folder failed LVS.
     - Magic reloaded the stale .mag of the block from the folder and drew the new layout over it.
     - ``make layout`` draws in an emptied folder.
   * - A second ``gds write`` in one Magic session lost the poly resistor marker (86/20), so LVS saw a generic poly resistor.
     - Behaviour of Magic 8.3 seen here.
     - The layout script writes the GDS once.
   * - The first drawn shunt, with units of 0.5 um long, failed Magic's DRC with "xhrpoly resistor width < 0.35 (P+ poly.1a)".
     - The rule names the resistor body's drawn width; at that length the kit's generator drew the body layer narrower than the rule allows. Where inside the generator this comes from was not traced.
     - Longer units. 0.7 um, kept for the gain (section 1), is clean in Magic's and KLayout's DRC.
   * - The first redraw of the bias block for the matched reference came out 151.1 um wide, over the 143 um the core allows it.
     - Eight channels left 21 nets shared between channels, each on its own corridor column at 0.8 um pitch (16.8 um), and the top row held the PMOS logic, the reference group and the port gap (115 um).
     - Columns at 0.45 um pitch (met2 0.28 um wide and 0.17 um apart, the via pads of neighbouring columns on different tracks), ports at 2.4 um pitch, the vpt mirror group in 13 units a row and XRref moved to the logic row. The block is 142.33 x 127.09 um.
   * - The same redraw failed DRC with a met2 spacing of 0.07 um on the vss rail between the logic row and the upper DAC row.
     - Each row drops its rail taps on its own, and a tap from the row above the rail landed beside one from the row below it.
     - Taps on the same rail closer than 0.7 um are bridged on met2.

4 Targets still missed
======================

The figures below are missed on the extracted core in run I (``signoff run`` on commit fc3cc4e) or run J (``make crossings`` on commit 86c6fae, which holds the same circuits). Every row of the specification is met at every corner, the low-gain row is met under mismatch at every corner (-2.81 to -0.78 dB over 10 samples a corner in run I), and the low-gain gain spreads 2.31 dB over the four corners and the seven crossings, within the design target of 2.5 dB (3.21 dB before the bias block was matched, run E).

- The tuning span is 7.93 % and 7.94 % at the crossings of ss, 1.62 V and -40 C with cap low, against 8 % (run J, 7.85 % and 7.86 % in run E). The crossings of ff, 1.98 V and -40 C with cap high reach a largest step of 35.70 and 35.72 MHz in the same run, against 36 MHz, so a wider span there has no step margin to take.
- The gate drive is 1.54 at ff_cold in run I, under the 1.6 target, while it is 1.65 at tt and 1.73 at ss_hot (``trimmed`` bench).
- The noise figure stretch row of 4 dB at tt reads 4.27 dB in run I. The sinks were already made quieter (section 1), and a longer bottom device needs headroom that the 1.62 V supply does not leave.
- The mixer's LO chain gives a switch-gate pulse of 24.8 to 29.2 % of the period at half swing against the design target of 25 +- 2 %, and rising edges of 35.9 ps at ss_cold and 38.9 ps at ss_hot against 30 ps (the ``mixer`` bench's stretch rows lo_duty and lo_rise in run Q, ``.ci/run`` on a clean clone of commit be66bf9). A narrower pulse at the other corners would narrow ss_hot further, where it cost 3 dB of receiver gain.
- The mixer's switches are 2.8 um, about 480 Ohm at tt and 270 Ohm at ff_cold by a DC probe, in place of the 550 to 600 Ohm and 315 Ohm first planned. The rows that the plan's values were meant to hold, the receiver gain and the LNA's gain into the mixer, are met at every corner in run O.

5 Corners run for the tank
==========================

The ``tune`` bench was run at ff_cold, ss_cold and ss_hot before the rest of the macro was closed. The figures of the extracted tank at every corner are in the results document, section 3, and in the datasheet, section 4.3, and at the crossings in the crossings document.
