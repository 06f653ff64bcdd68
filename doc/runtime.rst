===================
ophrys-tank runtime
===================

1 Bench run times
=================

Each bench was run alone with ``signoff sim signoff/ophrys_tank.toml BENCH --corner tt --samples 0`` on commit 3252e8a, on the 8-core development machine, one ngspice thread a run, on the extracted core. The wall time includes the extraction, the load of the SKY130 models and the post-processing. The transient benches give the number of time points that ngspice kept, and the small-signal benches the number of analysis points.

=========  ========  ==================================================
Bench      tt        Points
=========  ========  ==================================================
tune       13.5 s    16 codes x (321 + 3) AC points
trimmed    14.0 s    48 trim, 16 band, 1, 2 x 3 noise, 1 LG
iip3       186.1 s   75,008 time points
main       113.0 s   35,781 time points
stability  17.7 s    4 cases x 2 drives x 116 AC points
trim       12.3 s    48 AC points in one ngspice session
=========  ========  ==================================================

The ``trim`` bench was later rebuilt to read the macro in the time domain, and the ``model`` bench was added. On commit 1017cca, run alone at one corner, ``trim`` takes about 5 minutes (104,000 to 124,000 time points over the four corners, the transient of 14.9 us with 1.5 us of bursts, plus 48 AC points), and ``model`` about 50 s (32 AC sweeps of 441 points of the core, the macro at every code and 16 noise runs).

The extracted netlist holds about 1,400 elements against about 200 in the schematic, so the transient benches run five to six times longer than on the schematic (iip3 took 36.6 s and main 19.4 s there). The ``main`` transient holds its step under 1 ns between the gated tone windows and lets the truncation error set it inside them.

2 Whole runs
============

``make signoff`` on commit 3252e8a ran both configurations in 5 min 14 s of wall time and 30.4 core-minutes: the drawn core alone (DRC, LVS, extraction, ``tune`` at four corners and the bank-unit fault) and the whole macro (every bench at four corners, 20 mismatch samples of ``tune``, 10 of ``trimmed`` and the Cc fault at four corners). ``make check`` adds the Python tests (about 10 s), the layout (about 5 s) and the set-up of the Python environment.

``make check`` on commit 1017cca (run C) took 9 min 6 s of wall time and 55 core-minutes on 8 cores, with the Python tests (about 40 s, most of it the trim instrument's ngspice tests), the layout, both configurations, the ``trim`` transient and the ``model`` bench at four corners, and the coil fault at four corners. The ``trim`` transients at the four corners run side by side and set the wall time.

The long records (``make records``) and the low-gain IIP3 (``make low-gain``) run outside CI. Their times are given in the datasheet, section 8.3.

The crossings (``make crossings``, seven crossings, three benches) run outside CI.

3 After the low-gain change
===========================

Run D, ``signoff run --release`` on commit 514c58f on the 8-core development machine, took 14 min 43 s of wall time and 82 core-minutes for ``signoff/ophrys_tank.toml`` (the rows 750 s, the three planted faults 133 s) and 27 s for ``signoff/ophrys_core.toml``. The ``main`` transient now keeps 82,000 to 96,000 time points a corner, against 35,781 before, because its deck sets trtol=0.05 and its low-gain windows open 700 ns after hg falls. The single benches were not timed alone on this commit.

On the same commit, outside CI: the ``main`` bench of ``make crossings`` at the seven crossings took 4 min 42 s of wall time on seven workers, ``make low-gain`` (the ``iip3`` bench in low gain at four corners) 3 min 40 s on four workers, ``make records`` 5 min 44 s on 8 cores, and ``trimmed`` with 10 mismatch samples at three corners (run G, 30 runs) 1 min 14 s on 8 workers.

4 After the margins change
==========================

Run K, ``signoff run --release`` on commit 86c6fae on the 8-core development machine, took 20 min 45 s of wall time and 123 core-minutes for ``signoff/ophrys_tank.toml`` (the rows 1064 s, the three planted faults 180 s) and 31 s for ``signoff/ophrys_core.toml``. The rows now include ``trimmed`` with 10 mismatch samples at all four corners (40 runs, for the low-gain mismatch row and its high-gain stretch row) and ``bias`` with 20 samples, and the ``trim`` transient keeps 115,000 to 129,000 time points a corner. The ``main`` bench alone at ss_cold and tt on two workers took 6 min 9 s of wall time on commit 89db12f.

On the same commit, outside CI: ``make crossings`` (run J, three benches at seven crossings) took 8 min 34 s of wall time on seven workers, ``make low-gain`` (run L) 5 min 6 s on four workers, and the ``bias`` bench with 20 samples at four corners on the schematic (run N) 33 s on two workers.

5 Receiver front end
====================

The receiver's configuration adds two benches. The ``receiver`` bench keeps about 78,000 time points a corner at reltol 1e-3 on the extracted LNA (113,000 at reltol 1e-4, where the tt corner alone took 14 min 26 s beside other runs). Device evaluation sets its time: the extracted core holds 624 MOS devices, an iteration costs about 1.5 ms, and KLU runs no faster than Sparse 1.3. ``signoff sim signoff/ophrys_rx.toml receiver --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4`` took 10 min 2 s of wall time on the circuits of commit 9d8433a. The ``mixer`` bench kept about 140,000 points and took about 40 s a run in run O. Its running window was later lengthened to 800 ns for a tone at 1.25 MHz, which takes it to about 1 min a run. The configuration runs it at the four corners, in 10 mismatch samples at tt and again in the 10 samples under the planted fault.

Run O, ``signoff run signoff/ophrys_rx.toml -j 4`` on commit 9d8433a, took 26 min 17 s of wall time and 65 core-minutes while ``make rx-band`` ran beside it on 8 workers: the rows 1398 s and the planted fault 179 s. ``.ci/run`` on a clean clone of commit 71df7c2, with this configuration on four workers at the LNA's priority, took 37 min 36 s, and the LNA's rows took 1932 s in place of about 1064 s. The LO phases then became smooth pulses, which cut the receiver transient to 50,000 points (8 min at tt with one other corner beside it), and ``make check`` now runs the receiver's configuration at nice 10 on four workers beside the LNA's two configurations, so it takes the cores that their long benches leave idle. Run Q, ``.ci/run`` on a clean clone of commit be66bf9 with an empty HOME, then took 29 min 19 s of wall time on 8 cores, with all three configurations ended SIGNOFF PASS: the LNA's rows took 1418 s and its faults 238 s, and the receiver's rows 1637 s and its fault 49 s beside them.
