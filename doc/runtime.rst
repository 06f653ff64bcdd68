===================
ophrys-tank runtime
===================

1 Bench run times
=================

Each bench was run alone with ``signoff sim signoff/ophrys_tank.toml BENCH --corner C --samples 0`` on commit 6f6b6ce, on the 8-core development machine, one ngspice thread a run. The wall time includes the load of the SKY130 models. The transient benches give the number of time points that ngspice kept, and the small-signal benches the number of analysis points.

=========  ===========  ===========  ==================================
Bench      tt           ss_hot       Points
=========  ===========  ===========  ==================================
tune       2.6 s        3.3 s        16 codes x (201 + 3) AC points
trimmed    3.6 s        4.0 s        48 trim, 16 band, 1 + 3 noise, 1 LG
iip3       36.6 s       38.1 s       75,008 time points
main       19.4 s       19.9 s       36,067 (tt) and 36,171 (ss_hot)
stability  4.0 s        4.1 s        4 cases x 2 drives x 101 AC points
trim       2.9 s        3.7 s        48 AC points in one ngspice session
=========  ===========  ===========  ==================================

The ``main`` transient holds its step under 1 ns between the gated tone windows and lets the truncation error set it inside them. Gear integration was tried and dropped, because with that step limit it damped the tank and read the gain 4 dB low.

2 Whole runs
============

The whole ``signoff run signoff/ophrys_tank.toml`` (four corners, 20 mismatch samples of ``tune`` and 10 of ``trimmed``) took 51 s of wall time and 5.4 core-minutes on commit 6f6b6ce. ``make check`` adds the Python tests (about 6 s) and the set-up of the Python environment.
