# ophrys-tank

ophrys-tank is the receiver front end of an IEEE 802.15.4 receiver on SKY130 at 2.44 GHz, delivered as two macros. `ophrys_tank` is a variable-gain low-noise amplifier. It takes the differential antenna signal through an off-chip balun and drives the mixer directly. Its input is a capacitor cross-coupled common-gate pair, so each input pin drives the source of its own transistor and, through a MIM capacitor, the gate of the opposite one. Cascoded NMOS sinks take the place of source inductors, and an LC tank of two lumped 4 nH coils and a 4-bit binary MIM bank sets the band. In low gain the sinks drop to half of the high-gain current and a res_high_po shunt is switched across the tank, so the low gain is set by a ratio of resistors. The tank code is set once on the tester by a trim procedure, and a 3-bit bias trim is held at code 4.

`ophrys_mixer` is a double-balanced passive quadrature mixer behind the LNA. Eight nfet_01v8 switches, driven by four LO phases of 25 % duty through gated buffers, connect each LNA output in turn to the four baseband nodes through MIM coupling capacitors, and MIM hold capacitors keep each node's average. It carries no DC current, and its pd pin holds every LO phase low. The LNA's core is drawn and extracted. The mixer is still a schematic with estimated wire loads.

```
   balun    ophrys_tank                    ophrys_mixer                     next stage
  antenna ->  inp/inn -> LNA core -> outp/outn -> 1 pF -> switches -> bbip/bbin (I) -> 10 kOhm, 0.5 pF
               coils, bank, trim               lo0..lo270 -> buffers -> bbqp/bbqn (Q)
```

The LNA core is shown below.

```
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
```

## 1 Pins

The LNA has the pins below. Control pins are static CMOS levels at vdd.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | RF input, common-gate sources, DC set inside (about 0.55 V), AC-coupled off chip |
| outp, outn | output | RF output to the mixer, DC at vdd through the coils |
| hg | input | gain mode, 1 = high gain, 0 = low gain |
| pd | input | power-down, 1 = every current off |
| code3..code0 | input | tank code, 0 = least capacitance (highest frequency) |
| trim2..trim0 | input | bias current trim, 4 = nominal, about 5 % a step |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

The mixer has the pins below.

| Pin | Direction | Function |
|---|---|---|
| rfp, rfn | input | RF from the LNA's outp and outn, DC at vdd, AC-coupled inside |
| lo0, lo90, lo180, lo270 | input | LO phases of 25 % duty at CMOS levels, from the synthesizer's divider |
| bbip, bbin, bbqp, bbqn | output | baseband I and Q, DC at the next stage's common mode (0.5 V) |
| pd | input | power-down, 1 = every LO phase held low and every switch open |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## 2 Results

The datasheet, `doc/datasheet.rst`, gives every figure at every corner with its run, the typical curves, the tester's trim procedure and the model. The figures below come from the drawn and extracted core (capacitance only), from run I, `signoff run signoff/ophrys_tank.toml` on commit fc3cc4e, with the trim code found by each bench. The limit column gives the specification's limit, or the project's own for the stretch rows.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Bench |
|---|---|---|---|---|---|---|---|
| High-gain gain, least over 2.405 to 2.480 GHz, after trim | >= 14 | 18.58 | 18.34 | 18.05 | 20.63 | dB | trimmed |
| S11, greatest over the band, high gain | <= -9 | -13.72 | -12.90 | -14.02 | -12.82 | dB | trimmed |
| Noise figure at 2.44 GHz, high gain | <= 5.5 (4 stretch at tt) | 4.27 | 5.19 | 3.86 | 3.27 | dB | trimmed |
| IIP3, tones at 2.440 and 2.445 GHz, high gain | >= -12 | -0.63 | -1.25 | -3.92 | -1.14 | dBm | iip3 |
| Low-gain gain at 2.44 GHz | -4 to +2 (-3 to +1 stretch) | -2.23 | -2.13 | -2.57 | -0.91 | dB | trimmed |
| Low-gain gain, least and greatest of 10 mismatch samples | -4 to +2 | -2.42, -2.11 | -2.33, -2.01 | -2.81, -2.39 | -1.13, -0.78 | dB | trimmed |
| S11, greatest over the band, low gain | <= -8 stretch | -13.14 | -10.95 | -10.98 | -16.18 | dB | trimmed |
| Noise figure at 2.44 GHz, low gain | | 8.88 | 9.86 | 8.23 | 7.26 | dB | trimmed |
| Low-gain compression, gain at -40 dBm less gain at -20 dBm | -1 to +1 stretch | 0.29 | 0.28 | 0.58 | 0.33 | dB | main |
| IIP3, low gain (`make low-gain` on commit 86c6fae, run L) | | -6.15 | -5.96 | -9.11 | -6.69 | dBm | iip3 |
| Supply power, high gain | <= 10 at tt | 4.10 | 3.52 | 2.52 | 4.72 | mW | main |
| Supply power, low gain | | 2.26 | 1.95 | 1.38 | 2.60 | mW | main |
| Trim code error of the tester's procedure in the time domain | <= 1 | 0 | 0 | 0 | 0 | steps | trim |
| Model's trimmed gain at 2.44 GHz against the transistors | <= 1 | 0.002 | 0.007 | 0.005 | 0.010 | dB | model |
| Transient gain after supply ramp, and after power-down | >= 14 | 18.88 | 18.53 | 18.21 | 20.85 | dB | main |
| Supply current with pd asserted | <= 1 | 0.0081 | 0.0127 | 0.0054 | 0.0055 | uA | main |
| Least mu, 0.1 to 10 GHz, both modes | >= 1 | 1.0146 | 1.0135 | 1.0125 | 1.0158 | | stability |
| Least mu, 10 to 20 GHz, both modes | >= 1 | 1.0069 | 1.0069 | 1.0061 | 1.0069 | | stability |
| Tuning span | >= 8 | 8.49 | 8.79 | 8.83 | 8.17 | % | tune |
| Least and greatest tank step | 18 to 36 | 20.98, 34.46 | 20.46, 34.05 | 20.58, 34.37 | 21.43, 34.69 | MHz | tune |
| Centre frequency at code 8 against 2.4425 GHz | <= 100 stretch at tt | 83.4 | 208.7 | 204.2 | 48.9 | MHz | tune |

Every row of the specification is met on the extracted core at all four corners, the low-gain row also under device mismatch (-2.81 to -0.78 dB over 10 fixed-seed samples a corner). In low gain the sinks keep half of the high-gain current and a res_high_po shunt is switched across the tank, so the gain follows the ratio of the shunt to the bias reference's resistor. Over the four corners and the seven crossings of `doc/crossings.rst` the low-gain gain spreads 2.31 dB, within the 2.5 dB design target. The trim picks codes 1 to 9 at every corner and crossing, none of them an end code. The tuning span of 7.93 % at two crossings, the noise-figure stretch row missed at tt and the gate-drive target stand in `signoff/pending`, which CI prints. The core's area is 48280 um2.

The receiver front end's figures below come from run Q, `.ci/run` on a clean clone of commit be66bf9, with the extracted LNA core at its trimmed code and the mixer's schematic with estimated wire loads (marked schematic). The mixer's rows are the project's own, and the datasheet, section 11, gives the benches and methods.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Bench |
|---|---|---|---|---|---|---|---|
| Receiver gain to I and Q, the smaller at IF 7.5 and 12.5 MHz (schematic mixer) | >= 14 | 16.97 | 15.62 | 15.68 | 18.47 | dB | receiver |
| Image rejection in I + jQ (schematic mixer) | >= 25 | 100.5 | 79.8 | 79.6 | 82.9 | dB | receiver |
| LNA gain into the mixer less its gain into the model load (schematic mixer) | -1 to +1 | +0.08 | +0.90 | +0.45 | -0.81 | dB | receiver |
| Receiver IIP3, each IM3 product referred through the gain at its own IF (schematic mixer) | >= -12 | -3.99 | -9.20 | -10.05 | -0.89 | dBm | receiver |
| LO leakage at the antenna side of the balun (schematic mixer) | <= -60 | -130.3 | -122.0 | -123.0 | -132.5 | dBm | receiver |
| LO supply power (schematic mixer) | <= 2.5 at tt | 2.27 | 1.70 | 1.69 | 2.76 | mW | receiver |
| Gain drop with pd asserted and the LO running (schematic mixer) | >= 40 | 237.8 | 221.3 | 237.9 | 245.5 | dB | mixer |
| Mixer image rejection from 570 Ohm a side (schematic mixer) | >= 25 | 74.8 | 60.5 | 63.0 | 76.1 | dB | mixer |
| Mixer image rejection, least of 10 mismatch samples (schematic mixer) | >= 25 | 39.2 | | | | dB | mixer |
| Receiver noise figure, an estimate from .noise and the switch term (schematic mixer) | | 5.21 | 7.27 | 5.46 | 3.63 | dB | receiver |

Every receiver row is met at all four corners. The LO drivers' pulse-width and edge targets are missed at some corners and stand in `signoff/pending`, with the mixer's layout, which is not drawn yet.

## 3 Layout

The core is drawn from the kit's device generators by Magic scripts in `layout/`: one Tcl file a block (bias, pair and sinks, bank and fixed tank, low-gain shunt), a short file of shared drawing helpers and a top file that places the blocks. It is clean in KLayout's and Magic's DRC and matches its schematic in LVS. It measures 150.6 x 320.6 um (48280 um2). The tuning bank sits at the top with its p and n halves mirrored about the centre line and a column of switches between them, the shunt under it with its switch on the centre line, the common-gate pair and its sinks in the middle, and the bias generator at the bottom, inside a substrate ring. The outputs are labelled on met5 for the coils, the inputs on met3 at the left and right edges, and the control pins on met2 and met3. `layout/xor.py` compares the blocks of two drawn cores layer by layer in KLayout; the datasheet, section 9, gives its result against the layout before the low-gain change.

![Layout of ophrys_core](doc/layout.png)

## 4 Sign-off

The project needs the `signoff` command, which judges every figure against the locked limits in `signoff/ophrys_tank.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Three configurations are run: `signoff/ophrys_core.toml` judges the drawn core alone (DRC, LVS, extraction, its tuning span and a planted layout fault), `signoff/ophrys_tank.toml` judges every row on the whole macro with the extracted core, and `signoff/ophrys_rx.toml` judges the receiver front end, the extracted LNA core with the mixer's schematic, against the project's own rows. Five planted faults are caught: a bank unit left off its switch (LVS), Cc returned to its own source (the gain row), the low-gain shunt's switch driven by the wrong phase of the decode (the gain row), the coil's loss resistor placed in parallel (the model row) and the 90 and 270 degree LO phases swapped at the mixer's Q switches (the mixer's image row).

The release bars, `signoff run --release`, were run on commit 86c6fae (run K), which holds the circuits and layout of run I: both `signoff/ophrys_core.toml` (with the LEF abstract checked) and `signoff/ophrys_tank.toml` ended SIGNOFF PASS, the latter in 20 min 45 s of wall time on 8 cores. `signoff/ophrys_rx.toml` ended SIGNOFF PASS in run O and in run Q. It has not been run with the release bars, because the mixer's layout is still pending. Run Q, `.ci/run` on a clean clone of commit be66bf9 with an empty HOME, passed in 29 min 19 s with all three configurations ended SIGNOFF PASS and 227 tests passed.

The tools used are ngspice, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf and matplotlib, and `signoff`.

## 5 Use

`make` installs the Python dependencies into `build/venv` and runs the main job, the typical-corner `trimmed` bench, printing its figures.

`make check` runs the tests, draws the layout, then runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. The receiver's configuration runs on four workers beside the LNA's two, and its log follows theirs. It is the command that CI runs.

`make layout` writes `build/layout/ophrys_core.gds` and its LEF abstract `build/layout/ophrys_core.lef` (pins with their directions, the rest of the metal as obstruction, the outline as large as the GDS), which `signoff/ophrys_core.toml` judges, and `make layout-png` draws `doc/layout.png` from it. Outside CI, `make crossings` runs the crossings, `make records` runs the model's long records over supply, temperature and bank mismatch and writes their tables into `doc/`, `make low-gain` runs IIP3 in low gain, `make plots` draws the datasheet's curves from the data of the last `make check`, and `make rx-band` runs the receiver bench with the LO and tones moved across the band at the four corners (20 transients, about 45 minutes on 8 cores) and draws `doc/curves/receiver_band.png`.

`make views` runs the `stability` bench on the extracted macro at the four corners and writes Touchstone files of its differential two-port, port 1 from inp to inn and port 2 from outp to outn, with the mixer load on the outputs, referred to 100 Ohm from 0.1 to 10 GHz: `build/views/ophrys_tank_MODE_CORNER.s2p`, in high gain (`hg`) and in low gain (`lg`) at the code that the bench trims in high gain, at tt, ss_hot, ss_cold and ff_cold. `ophrys/views.py` converts the bench's Y parameters with scikit-rf and states the corner, the mode and the code in each file's comment lines; the target fails when a corner's file or code is missing. The 100 Ohm reference at the outputs is far below the mixer's input, so S21 is not the gain into the mixer (about 0.2 dB at tt against 19 dB). The bench's frequency grid has 50 points a decade, so each file ends at the grid's first point at or above 10 GHz (10.02 GHz) and has only two points in the band's neighbourhood (2.40 and 2.52 GHz). It takes about 45 s once the layout is drawn.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, the core `ophrys_core`, the macro `ophrys_tank` and the mixer `ophrys_mixer`, and the core's pins as a Verilog module for the chip's top netlist |
| layout | the Magic scripts of the core, one a block with shared helpers and a top file, the script that draws its picture and the block XOR |
| crossings | the configuration of the crossings |
| benches | the ngspice decks and their shared surroundings |
| ophrys | measurements, the receiver's bench and its baseband measurements, the trim procedure and its ngspice instrument, the model and its bench, the long records, the datasheet plots and the Touchstone views |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the Python code, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| doc | datasheet with its curves, results, design review, failures, crossings and run time |
