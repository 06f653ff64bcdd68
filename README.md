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
| inp, inn | input | RF input, common-gate sources, DC set inside (about 0.55 V), AC-coupled off chip |
| outp, outn | output | RF output to the mixer, DC at vdd through the coils |
| hg | input | gain mode, 1 = high gain, 0 = low gain |
| pd | input | power-down, 1 = every current off |
| code3..code0 | input | tank code, 0 = least capacitance (highest frequency) |
| trim2..trim0 | input | bias current trim, 4 = nominal, about 5 % a step |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## 2 Results at the typical corner

The datasheet, `doc/datasheet.rst`, gives every figure at every corner with its run, the typical curves, the tester's trim procedure and the model. The figures below come from the drawn and extracted core (capacitance only), from run C, `make check` on commit 1017cca, at tt (1.80 V, 27 C), with the trim code found by each bench.

| Figure | Limit | tt | Unit | Bench |
|---|---|---|---|---|
| High-gain gain, least over 2.405 to 2.480 GHz, after trim | >= 14 | 19.24 | dB | trimmed |
| S11, greatest over the band, high gain | <= -9 | -13.56 | dB | trimmed |
| Noise figure at 2.44 GHz, high gain | <= 5.5 (4 stretch) | 4.23 | dB | trimmed |
| Noise figure with the mixer model noiseless | | 4.10 | dB | trimmed |
| Low-gain gain at 2.44 GHz | -4 to +2 | -0.32 | dB | trimmed |
| IIP3, tones at 2.440 and 2.445 GHz | >= -12 | 0.53 | dBm | iip3 |
| Trim code of the tester's procedure in the time domain against the exhaustive sweep | <= 1 | 0 | steps | trim |
| Tester's time for the trim | | 5.18 | us | trim |
| Model's trimmed gain at 2.44 GHz against the transistors | <= 1 | 0.004 | dB | model |
| Supply power, high gain | <= 10 | 4.73 | mW | main |
| Transient gain after supply ramp | >= 14 | 19.39 | dB | main |
| Transient gain after power-down and restart | >= 14 | 19.40 | dB | main |
| Supply current with pd asserted | <= 1 | 0.0040 | uA | main |
| Least mu, 0.1 to 10 GHz, both modes | >= 1 | 1.0081 | | stability |
| Least mu, 10 to 20 GHz, both modes | >= 1 | 1.0018 | | stability |
| Tuning span | >= 8 | 8.43 | % | tune |
| Least and greatest tank step | 18 to 36 | 20.15, 33.62 | MHz | tune |
| Centre frequency at code 8 against 2.4425 GHz | <= 100 (stretch) | 170.7 | MHz | tune |
| Core area | reported | 34936 | um2 | layout |

Every row of the specification is met on the extracted core at all four corners except the low-gain row, which reads -4.33 dB at ss_cold and +2.04 dB at ff_cold after three recorded attempts and stands in `signoff/pending`, which CI prints. The two stretch rows are missed at tt and gate nothing.

## 3 Layout

The core is drawn by one Magic script, `layout/ophrys_core.tcl`, from the kit's device generators, and is clean in KLayout's and Magic's DRC and matches its schematic in LVS. It measures 143 x 244 um (34936 um2). The tuning bank sits at the top with its p and n halves mirrored about the centre line and a column of switches between them, the common-gate pair and its sinks in the middle, and the bias generator at the bottom, inside a substrate ring. The outputs are labelled on met5 for the coils, the inputs on met3 at the left and right edges, and the control pins on met2 and met3.

![Layout of ophrys_core](doc/layout.png)

## 4 Sign-off

The project needs the `signoff` command, which judges every figure against the locked limits in `signoff/ophrys_tank.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Two configurations are run: `signoff/ophrys_core.toml` judges the drawn core alone (DRC, LVS, extraction, its tuning span and a planted layout fault), and `signoff/ophrys_tank.toml` judges every row on the whole macro with the extracted core. In run C the first ended SIGNOFF PASS and the second SIGNOFF OPEN. Three planted faults are caught: a bank unit left off its switch (LVS), Cc returned to its own source (the gain row) and the coil's loss resistor placed in parallel (the model row).

The release bars, `signoff run --release`, were run on commit 309d669: `signoff/ophrys_core.toml` ended SIGNOFF PASS and `signoff/ophrys_tank.toml` ended SIGNOFF FAIL, because the low-gain row is still open.

The tools used are ngspice, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf and matplotlib, and `signoff`.

## 5 Use

`make` installs the Python dependencies into `build/venv` and runs the main job, the typical-corner `trimmed` bench, printing its figures.

`make check` runs the tests, draws the layout, then runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. It is the command that CI runs.

`make layout` writes `build/layout/ophrys_core.gds`, and `make layout-png` draws `doc/layout.png` from it. Outside CI, `make crossings` runs the crossings, `make records` runs the model's long records over supply, temperature and bank mismatch and writes their tables into `doc/`, `make low-gain` runs IIP3 in low gain, and `make plots` draws the datasheet's curves from the data of the last `make check`.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, the core `ophrys_core` and the macro `ophrys_tank` |
| layout | the Magic script of the core and the script that draws its picture |
| crossings | the configuration of the crossings |
| benches | the ngspice decks and their shared surroundings |
| ophrys | measurements, the trim procedure and its ngspice instrument, the model and its bench, the long records and the datasheet plots |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the Python code, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| doc | datasheet with its curves, results, design review, failures, crossings and run time |
