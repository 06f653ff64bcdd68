# ==============================================================================
# modelbench.py  Core two-port model against the whole macro
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from ophrys import model
from ophrys.coupling import CouplingError, cell_body
from ophrys.instrument import InstrumentError, run_ngspice
from ophrys.post import PostError, load_table
from ophrys.trim import CODES, TONES_HZ, TrimError, pick

DECK_NAME = "model.sp"
LOG_NAME = "model.log"
TIMEOUT_S = 1200.0

GRID_HZ = (1.8e9, 2.9e9, 441)
FINE_HZ = (1.8e9, 2.9e9, 2201)
NOISE_HZ = (2.43e9, 2.44e9, 2.45e9)
PEAK_CODE = 8

PAIR_GATES = ("gp", "gn")
INPUT_NETS = ("inp", "inn", "xsinks_hp", "xsinks_hn", "xsinks_lp", "xsinks_ln")

Y_COLUMNS = ("frequency", "y11_re", "y11_im", "y12_re", "y12_im",
             "y21_re", "y21_im", "y22_re", "y22_im")
MACRO_COLUMNS = ("frequency", "out_re", "out_im", "in_re", "in_im",
                 "drive_re", "drive_im")
NOISE_COLUMNS = ("frequency", "total_power", "source_power", "pair_power", "sink_power")
PEAK_COLUMNS = ("frequency", "gain_db")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ------------------------------------------------------------------------------
# Noise sources of the extracted core
# ------------------------------------------------------------------------------

def noise_devices(text):
    """Pair and sink transistors of the core, as (instance, model) lists.

    The pair is every transistor with its gate on gp or gn. A sink is any
    other transistor with its drain, gate or source on an input or sink net,
    which takes in the cascodes and the current sources under them.
    """
    pair, sinks = [], []
    for words in cell_body(text):
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or "fet" not in plain[-1].lower():
            continue
        nodes, device_model = plain[:-1], plain[-1]
        if len(nodes) != 4:
            raise BenchError(f"transistor {words[0]} has {len(nodes)} terminals")
        drain, gate, source, _ = nodes
        if gate in PAIR_GATES:
            pair.append((words[0], device_model))
        elif {drain, gate, source} & set(INPUT_NETS):
            sinks.append((words[0], device_model))
    if not pair or not sinks:
        raise BenchError(f"found {len(pair)} pair and {len(sinks)} sink transistors")
    return pair, sinks


def noise_vector(instance, device_model):
    return f"onoise.m.xdut.xcore.{instance.lower()}.m{device_model.lower()}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sweep(points):
    start, stop, count = points
    return f"ac lin {count} {start / 1e9:g}g {stop / 1e9:g}g"


def write_deck(path, header, netlist, root, pair, sinks):
    root = Path(root).resolve()
    codes = " ".join(str(code) for code in range(CODES))
    low, _, high = NOISE_HZ
    pair_lines = [f"  let pair_power = pair_power + {noise_vector(*device)}^2"
                  for device in pair]
    sink_lines = [f"  let sink_power = sink_power + {noise_vector(*device)}^2"
                  for device in sinks]
    lines = [
        "ophrys-tank core two-port and macro",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {root / 'cells' / 'ophrys_tank.spice'}",
        f".include {root / 'benches' / 'fixture.spice'}",
        f".include {root / 'benches' / 'load.spice'}",
        "",
        "* " + "-" * 78,
        "* Core alone",
        "* " + "-" * 78,
        "* Biased as in the macro, with the coils replaced by AC opens",
        "Xbare        bare_inp bare_inn bare_outp bare_outn bare_hg bare_pd",
        "+            bare_code3 bare_code2 bare_code1 bare_code0",
        "+            bare_trim2 bare_trim1 bare_trim0 vdd 0 ophrys_core",
        "Lfeedp       vdd       bare_outp   1",
        "Lfeedn       vdd       bare_outn   1",
        *(f"Rbare_{pin:<7}d_{pin:<8}bare_{pin:<7}1k"
          for pin in ("hg", "pd", "code3", "code2", "code1", "code0",
                      "trim2", "trim1", "trim0")),
        "",
        "* A unit current into the positive pin and out of the negative one",
        "Iport1       bare_inn  bare_inp    dc 0  ac 1",
        "Iport2       bare_outn bare_outp   dc 0  ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        f"foreach code {codes}",
        "  alterparam code = $code",
        "  reset",
        "  save v(bare_inp) v(bare_inn) v(bare_outp) v(bare_outn)",
        "  save v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.gp)",
        "",
        "  * Input drive, with the macro driven from its source",
        "  alter @iport1[acmag] = 1",
        "  alter @iport2[acmag] = 0",
        f"  {sweep(GRID_HZ)}",
        "  set first = $curplot",
        "  let z11 = v(bare_inp) - v(bare_inn)",
        "  let z21 = v(bare_outp) - v(bare_outn)",
        "  let output = v(outp) - v(outn)",
        "  let input = v(inp) - v(inn)",
        "  let drive = (v(xdut.xcore.gp) - v(inp)) / v(inp)",
        "  let out_re = real(output)",
        "  let out_im = imag(output)",
        "  let in_re = real(input)",
        "  let in_im = imag(input)",
        "  let drive_re = real(drive)",
        "  let drive_im = imag(drive)",
        "  wrdata macro_code{$code}.txt out_re out_im in_re in_im drive_re drive_im",
        "",
        "  * Output drive",
        "  alter @iport1[acmag] = 0",
        "  alter @iport2[acmag] = 1",
        f"  {sweep(GRID_HZ)}",
        "  let z11 = {$first}.z11",
        "  let z21 = {$first}.z21",
        "  let z12 = v(bare_inp) - v(bare_inn)",
        "  let z22 = v(bare_outp) - v(bare_outn)",
        "",
        "  * Admittances",
        "  let det = z11 * z22 - z12 * z21",
        "  let y11_re = real(z22 / det)",
        "  let y11_im = imag(z22 / det)",
        "  let y12_re = real(-z12 / det)",
        "  let y12_im = imag(-z12 / det)",
        "  let y21_re = real(-z21 / det)",
        "  let y21_im = imag(-z21 / det)",
        "  let y22_re = real(z11 / det)",
        "  let y22_im = imag(z11 / det)",
        "  wrdata y_code{$code}.txt y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im",
        "",
        "  * Macro noise by device",
        "  * The save list is dropped first, because .noise refuses to run under it.",
        "  delete all",
        f"  noise v(outp, outn) vsig lin 3 {low / 1e9:g}g {high / 1e9:g}g 1",
        "  setplot previous",
        "  let total_power = onoise_spectrum^2",
        "  let source_power = onoise_rsrcp^2 + onoise_rsrcn^2",
        "  let pair_power = 0 * frequency",
        *pair_lines,
        "  let sink_power = 0 * frequency",
        *sink_lines,
        "  wrdata noise_code{$code}.txt total_power source_power pair_power sink_power",
        "  destroy all",
        "end",
        "",
        "* Fine sweep of the macro for its peak",
        f"alterparam code = {PEAK_CODE}",
        "reset",
        "save v(inp) v(inn) v(outp) v(outn)",
        sweep(FINE_HZ),
        "let gain_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))",
        f"wrdata peak_code{PEAK_CODE}.txt gain_db",
        ".endc",
        "",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def grid(points):
    start, stop, count = points
    return np.linspace(start, stop, count)


def read_file(path, names, expected):
    data = load_table(path, names, minimum_rows=len(expected))
    frequency = data["frequency"]
    if len(frequency) != len(expected) or not np.allclose(frequency, expected,
                                                          rtol=1e-9, atol=0):
        raise BenchError(f"{path}: frequencies differ from the sweep")
    return data


def read_two_port(run_dir):
    frequency = grid(GRID_HZ)
    y = np.empty((CODES, len(frequency), 2, 2), dtype=complex)
    for code in range(CODES):
        data = read_file(run_dir / f"y_code{code}.txt", Y_COLUMNS, frequency)
        for row in (1, 2):
            for column in (1, 2):
                name = f"y{row}{column}"
                y[code, :, row - 1, column - 1] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return model.Table(frequency, y)


def read_macro(run_dir):
    frequency = grid(GRID_HZ)
    output, gain, drive = [], [], []
    for code in range(CODES):
        data = read_file(run_dir / f"macro_code{code}.txt", MACRO_COLUMNS, frequency)
        out = data["out_re"] + 1j * data["out_im"]
        pins = data["in_re"] + 1j * data["in_im"]
        output.append(out)
        gain.append(out / pins)
        drive.append(np.abs(data["drive_re"] + 1j * data["drive_im"]))
    return frequency, np.array(output), np.array(gain), np.array(drive)


def read_noise(run_dir, code):
    data = read_file(run_dir / f"noise_code{code}.txt", NOISE_COLUMNS, np.array(NOISE_HZ))
    middle = NOISE_HZ.index(model.MID_HZ)
    return {name: float(data[name][middle]) for name in NOISE_COLUMNS[1:]}


def grid_index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-9 * target:
        raise BenchError(f"{target:g} Hz is not on the sweep")
    return index


def peak_frequency(frequency, level_db):
    """Vertex of the parabola through the highest point and its neighbours."""
    frequency = np.asarray(frequency, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(level_db):
        raise BenchError("a peak needs at least three points")
    if not np.all(np.isfinite(level_db)) or not np.all(np.isfinite(frequency)):
        raise BenchError("the swept gain is not all finite")
    top = int(np.argmax(level_db))
    if top in (0, len(level_db) - 1):
        raise BenchError(f"the gain peaks at the end of the sweep ({frequency[top]:g} Hz)")
    window = slice(top - 1, top + 2)
    offset = frequency[top]
    curvature, slope, _ = np.polyfit(frequency[window] - offset, level_db[window], 2)
    if not curvature < 0:
        raise BenchError("the gain has no peak")
    return offset - slope / (2 * curvature)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(run_dir, header, netlist, root):
    for path in (header, netlist, root / "cells" / "ophrys_tank.spice",
                 root / "benches" / "fixture.spice", root / "benches" / "load.spice"):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not run_dir.is_dir():
        raise BenchError(f"{run_dir}: no such folder")

    pair, sinks = noise_devices(netlist.read_text())
    write_deck(run_dir / DECK_NAME, header, netlist, root, pair, sinks)
    run_ngspice(run_dir, DECK_NAME, LOG_NAME, TIMEOUT_S)

    table = read_two_port(run_dir)
    model.write_table(run_dir / model.TABLE_NAME, table)
    frequency, output, gain, drive = read_macro(run_dir)

    # Model
    centres = model.tank_frequencies(table)
    chosen, gain_model_db = model.trimmed_gain_db(table)
    code = chosen.code

    # Macro
    tones = [grid_index(frequency, tone) for tone in TONES_HZ]
    middle = grid_index(frequency, model.MID_HZ)
    swept = pick(20 * np.log10(np.abs(output[:, tones])))
    gain_macro_db = 20 * np.log10(abs(gain[code, middle]))
    peak = read_file(run_dir / f"peak_code{PEAK_CODE}.txt", PEAK_COLUMNS, grid(FINE_HZ))
    peak_hz = peak_frequency(peak["frequency"], peak["gain_db"])

    # Noise at the trimmed code
    noise = read_noise(run_dir, code)
    gate_drive = float(drive[code, middle])
    gamma, sink_term = model.noise_fit(noise["pair_power"], noise["sink_power"],
                                       noise["source_power"], gate_drive)
    factor = model.noise_factor(gamma, gate_drive, sink_term,
                                model.DATASHEET.load_ohm(model.MID_HZ))

    return {
        "error_db":        abs(gain_model_db - gain_macro_db),
        "gain_model_db":   gain_model_db,
        "gain_macro_db":   gain_macro_db,
        "code_model":      code,
        "code_sweep":      swept.code,
        "fc8_model_ghz":   centres[PEAK_CODE] / 1e9,
        "fc8_macro_ghz":   peak_hz / 1e9,
        "peak8_model_ghz": model.gain_peak(table, PEAK_CODE) / 1e9,
        "nf_model_db":     10 * np.log10(factor),
        "nf_macro_db":     10 * np.log10(noise["total_power"] / noise["source_power"]),
        "gamma":           gamma,
        "sink_term":       sink_term,
        "gate_drive":      gate_drive,
    }


def main():
    try:
        figures = measure(run_dir=Path(environment("SIGNOFF_DIR")),
                          header=Path(environment("SIGNOFF_HEADER")),
                          netlist=Path(environment("SIGNOFF_NETLIST")),
                          root=Path.cwd())
    except (BenchError, InstrumentError, model.ModelError, PostError, CouplingError,
            TrimError, OSError, UnicodeDecodeError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
