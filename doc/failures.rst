======================
ophrys-tank failures
======================

1 Design failures
=================

Each failure met while the macro was built is listed with its cause and its fix. The figures come from the benches named, on the schematic.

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

3 Targets still missed
======================

The design targets below are not locked rows, and are missed at one corner.

- The low-gain gain rises by 1.35 dB at ss_cold when the input goes from -40 to -20 dBm, over the 1 dB target (``main`` bench). At tt it rises 0.94 dB.
- The gate drive is 1.54 at ff_cold, under the 1.6 target, while it is 1.66 at tt and 1.76 at ss_hot (``trimmed`` bench).
- The noise figure stretch row of 4 dB at tt is missed. Replacing both sinks by ideal current sources in a copy of the ``trimmed`` deck lowered the noise figure by 1.6 dB at tt, so the sinks' channel noise dominates. Their gm can only fall with a larger overdrive, which the 0.52 V at the pair's sources does not leave room for.

4 Corners run for the tank
==========================

The ``tune`` bench was run at ff_cold, ss_cold and ss_hot before the rest of the macro was closed. The figures of the final tank at every corner are in the results document, section 3.
