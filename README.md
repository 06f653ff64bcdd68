# ophrys-tank

ophrys-tank is a 2.44 GHz variable-gain low-noise amplifier macro on SKY130 for an IEEE 802.15.4 receiver. It takes the differential antenna signal through an off-chip balun and drives the passive quadrature mixer directly. Its input is a capacitor cross-coupled common-gate pair, so each input pin drives the source of its own transistor and, through a MIM capacitor, the gate of the opposite one. Cascoded NMOS sinks take the place of source inductors, and an LC tank of two lumped 4 nH coils and a 4-bit binary MIM bank sets the band. The tank code is set once on the tester by a trim procedure, and a 3-bit bias trim is held at code 4.

```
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
```

## 1 Pins

The macro has the pins below. Control pins are static CMOS levels at vdd.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | RF input, common-gate sources, DC set inside (about 0.52 V), AC-coupled off chip |
| outp, outn | output | RF output to the mixer, DC at vdd through the coils |
| hg | input | gain mode, 1 = high gain, 0 = low gain |
| pd | input | power-down, 1 = every current off |
| code3..code0 | input | tank code, 0 = least capacitance (highest frequency) |
| trim2..trim0 | input | bias current trim, 4 = nominal, about 5 % a step |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## 2 Results at the typical corner

The figures below come from the schematic (no layout has been drawn yet), from the run `signoff run signoff/ophrys_tank.toml` on commit ac08168, at tt (1.80 V, 27 C), with the trim code found by each bench. Worst figures over the four corners of that run are in `doc/results.rst`.

| Figure | Limit | tt | Unit | Bench |
|---|---|---|---|---|
| High-gain gain, least over 2.405 to 2.480 GHz, after trim | >= 14 | 19.53 | dB | trimmed |
| S11, greatest over the band, high gain | <= -9 | -15.34 | dB | trimmed |
| Noise figure at 2.44 GHz, high gain | <= 5.5 (4 stretch) | 4.54 | dB | trimmed |
| Low-gain gain at 2.44 GHz | -4 to +2 | -1.70 | dB | trimmed |
| Gate drive \|v(gp) - v(inp)\| / \|v(inp)\| at 2.44 GHz | design target >= 1.6 | 1.66 | | trimmed |
| IIP3, tones at 2.440 and 2.445 GHz | >= -12 | 0.52 | dBm | iip3 |
| Trim code against the exhaustive sweep | <= 1 | 0 | steps | trim |
| Supply power, high gain | <= 10 | 4.80 | mW | main |
| Transient gain after supply ramp | >= 14 | 19.59 | dB | main |
| Transient gain after power-down and restart | >= 14 | 19.59 | dB | main |
| Supply current with pd asserted | <= 1 | 0.0027 | uA | main |
| Low-gain gain change at -20 dBm against -40 dBm | design target within 1 | +0.94 | dB | main |
| Least mu, 0.1 to 10 GHz, both modes | >= 1 | 1.0087 | | stability |
| Tuning span | >= 8 | 8.38 | % | tune |
| Least and greatest tank step | 18 to 36 | 21.5, 34.3 | MHz | tune |
| Centre frequency at code 8 against 2.4425 GHz | <= 100 (stretch) | 56.2 | MHz | tune |
| High-gain gain with mismatch, least of 10 samples | >= 14 | 19.09 | dB | trimmed |
| Least and greatest step with mismatch, 20 samples | 18 to 36 | 21.4, 34.4 | MHz | tune |

Every row of the specification but the model row is met on the schematic at all four corners. The rows still open are listed in `signoff/pending`, which CI prints.

## 3 Sign-off

The project needs the `signoff` command, which judges every figure against the locked limits in `signoff/ophrys_tank.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The tools used are ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and scikit-rf, and `signoff`.

## 4 Use

`make` installs the Python dependencies into `build/venv` and runs the main job, the typical-corner `trimmed` bench, printing its figures.

`make check` runs the tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. It is the command that CI runs.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, the core `ophrys_core` and the macro `ophrys_tank` |
| benches | the ngspice decks and their shared surroundings |
| ophrys | measurements, the trim procedure and its ngspice instrument |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the Python code, with their inputs in `tests/cases` |
| doc | results, design review, failures and run time |
