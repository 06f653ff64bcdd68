# ==============================================================================
# instrument.py  Tester readings of the macro through its pins
# ==============================================================================

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ophrys.burst import BurstError, level_db, read_record
from ophrys.trim import CODES, TONES_HZ

DECK_NAME = "trim_tester.sp"
LOG_NAME = "trim_tester.log"
RECORD_NAME = "trim_tester.txt"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

SOURCE_OHM = 100.0
TONE_DBM = -40.0
NOISE_DB = 0.05
STEP_DB = 0.1
TIMEOUT_S = 1500.0

HIGH_GAIN = 1
POWER_DOWN = 0
BIAS_TRIM = 4
CODE_BITS = 4
TRIM_BITS = 3

# The pins start at code 15, so the step to code 0 turns every bit off
START_CODE = CODES - 1


class InstrumentError(RuntimeError):
    pass


def emf_peak(tone_dbm):
    """Peak differential EMF that makes tone_dbm available to a matched load."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (tone_dbm / 10))


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    """Times of the code steps and tone bursts, in seconds.

    Each code holds for a slot. The tester's bursts follow the change after
    wait, and the check repeats them after three times the wait.
    """

    # The wait is set by measurement. Bit 3 turns on at the step from code 7
    # to 8 as its switch nodes discharge through 400 kOhm, and at ss_hot the
    # reading then differs from the one at three times the wait by 0.14 dB
    # at 200 ns, 0.08 dB at 250 ns and 0.05 dB at 300 ns.
    wait: float = 300e-9

    # A burst rises over 1 ns and is read over its last 2 ns, 5 ns after the
    # previous tone has fallen. The tank's 1 ns time constant leaves about
    # 0.01 dB of that tone's ring-down in the reading.
    burst: float = 8e-9
    window: float = 2e-9
    edge: float = 1e-9
    pin_edge: float = 100e-12
    lead: float = 20e-9

    @property
    def slot(self):
        return 3 * self.wait + (len(TONES_HZ) + 1) * self.burst

    @property
    def stop(self):
        return self.lead + CODES * self.slot

    @property
    def test_time(self):
        return CODES * (self.wait + len(TONES_HZ) * self.burst)

    def change(self, code):
        return self.lead + code * self.slot

    def burst_start(self, code, tone, check=False):
        delay = 3 * self.wait if check else self.wait
        return self.change(code) + delay + tone * self.burst

    def reading_window(self, code, tone, check=False):
        stop = self.burst_start(code, tone, check) + self.burst
        return stop - self.window, stop


def pin_points(schedule, bit):
    """PWL corners (time, 0 or 1) of one code pin, from START_CODE on."""
    level = (START_CODE >> bit) & 1
    points = [(0.0, level)]
    for code in range(CODES):
        new = (code >> bit) & 1
        if new != level:
            time = schedule.change(code)
            points += [(time, level), (time + schedule.pin_edge, new)]
            level = new
    return points


def envelope_points(schedule, tone, amplitude):
    """PWL corners (time, volts) of the gate of one tone's bursts."""
    points = [(0.0, 0.0)]
    for code in range(CODES):
        for check in (False, True):
            start = schedule.burst_start(code, tone, check)
            points += [(start, 0.0), (start + schedule.edge, amplitude),
                       (start + schedule.burst, amplitude),
                       (start + schedule.burst + schedule.edge, 0.0)]
    return points


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def nanoseconds(time):
    return f"{time * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def pwl(points, level):
    pairs = [f"{nanoseconds(time)} {level(value)}" for time, value in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def write_deck(path, header, netlist, root, schedule, tone_dbm=TONE_DBM):
    root = Path(root).resolve()
    amplitude = emf_peak(tone_dbm)
    codes = " ".join(str(code) for code in range(CODES))
    stop = nanoseconds(schedule.stop)

    lines = [
        "ophrys-tank trim on the tester",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {root / 'cells' / 'ophrys_tank.spice'}",
        f".include {root / 'benches' / 'macro.spice'}",
        f".include {root / 'benches' / 'load.spice'}",
        "",
        ".param code=0",
        ".param code_b3={floor(code/8)}                 code_b2={floor(code/4)-2*floor(code/8)}",
        ".param code_b1={floor(code/2)-2*floor(code/4)} code_b0={code-2*floor(code/2)}",
        "",
        "* " + "-" * 78,
        "* Supply and static pins",
        "* " + "-" * 78,
        "Vdd     vdd      0  {vdd}",
        f"Ehg     d_hg     0  vdd  0  {HIGH_GAIN}",
        f"Epd     d_pd     0  vdd  0  {POWER_DOWN}",
    ]
    for bit in reversed(range(TRIM_BITS)):
        lines.append(f"Etrim{bit}  d_trim{bit}  0  vdd  0  {(BIAS_TRIM >> bit) & 1}")

    lines += [
        "",
        "* " + "-" * 78,
        "* Code pins",
        "* " + "-" * 78,
        "* The dc value sets the code for the AC sweep, and the transient follows",
        f"* the PWL, which steps from code {START_CODE} through every code in order.",
    ]
    for bit in reversed(range(CODE_BITS)):
        points = pwl(pin_points(schedule, bit), lambda value: "{vdd}" if value else "0")
        lines.append(f"Vcode{bit}  d_code{bit}  0  dc {{vdd*code_b{bit}}}  {points}")

    lines += [
        "",
        "* " + "-" * 78,
        "* Tester tones",
        "* " + "-" * 78,
        "Vsig    s  s_tone  dc 0  ac 1",
    ]
    for tone in range(len(TONES_HZ)):
        points = pwl(envelope_points(schedule, tone, amplitude), lambda value: f"{value:.6g}")
        lines.append(f"Venv{tone}   envelope{tone}  0  {points}")
    terms = [f"v(envelope{tone}) * sin(2 * pi * {frequency:.6g} * time)"
             for tone, frequency in enumerate(TONES_HZ)]
    lines.append("Btone   s_tone  0  v = " + "\n+ + ".join(terms))

    lines += [
        "",
        "* At the default trtol the trapezoidal rule takes about 11 points a period",
        "* in a burst, which pulls the tank about 70 MHz low and reads up to 1 dB",
        "* off the AC sweep. trtol=0.05 holds the step near 8 ps in the bursts,",
        "* within about 0.1 dB, and still lets it grow to 1 ns between them.",
        ".option trtol=0.05",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn",
        "",
        "* Exhaustive AC sweep",
        f"foreach code {codes}",
        "  alterparam code=$code",
        "  reset",
        "  ac lin 3 2.405g 2.48g",
        "  let tone = real(frequency)",
        "  let gain = db(v(outp) - v(outn))",
        "  echo trim_code $code",
        "  print tone[0] tone[1] tone[2] gain[0] gain[1] gain[2]",
        "end",
        "alterparam code=0",
        "reset",
        "",
        "* Tester procedure",
        f"tran 10p {stop} 0 1n",
        f"wrdata {RECORD_NAME} v(outp) v(outn)",
        ".endc",
        "",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

VALUE = re.compile(r"^(tone|gain)\[([0-2])\]\s*=\s*(\S+)\s*$")


def parse_sweep(text):
    """Amplitudes (dB) per code, as a 16 x 3 array, from the ngspice log."""
    found = {}
    code = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("trim_code"):
            fields = line.split()
            if len(fields) != 2 or not fields[1].isdigit():
                raise InstrumentError(f"garbled marker '{line}'")
            code = int(fields[1])
            if code in found:
                raise InstrumentError(f"code {code} read twice")
            found[code] = {}
            continue
        match = VALUE.match(line)
        if match and code is not None:
            try:
                found[code][(match[1], int(match[2]))] = float(match[3])
            except ValueError:
                raise InstrumentError(f"code {code}: garbled value '{line}'") from None

    table = np.empty((CODES, len(TONES_HZ)))
    for code in range(CODES):
        values = found.get(code)
        if values is None:
            raise InstrumentError(f"no reading for code {code}")
        for index, tone_hz in enumerate(TONES_HZ):
            tone = values.get(("tone", index))
            gain = values.get(("gain", index))
            if tone is None or gain is None:
                raise InstrumentError(f"code {code}: reading {index} missing")
            if not abs(tone - tone_hz) <= 1e-6 * tone_hz:
                raise InstrumentError(f"code {code}: tone {index} at {tone:g} Hz, "
                                      f"expected {tone_hz:g} Hz")
            if not np.isfinite(gain):
                raise InstrumentError(f"code {code}: reading {index} is {gain}")
            table[code, index] = gain
    return table


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines()
            if re.search(r"\berror\b", line, re.IGNORECASE)]


def run_ngspice(run_dir, deck_name, log_name, timeout):
    """Run one deck in batch mode in run_dir and return its standard output.

    The log is kept as log_name, and any error line fails the run, because
    ngspice reports some failures only in the log and still exits with 0.
    """
    # The kit needs hsa mode, which only a .spiceinit can set before the
    # deck is read, so the project one is placed when the folder lacks it.
    spiceinit = Path(run_dir) / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)

    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise InstrumentError(f"ngspice timed out after {timeout:g} s") from None
    except OSError as error:
        raise InstrumentError(f"cannot run ngspice ({error})") from None

    log = result.stdout + result.stderr
    (Path(run_dir) / log_name).write_text(log)
    errors = ngspice_errors(log)
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise InstrumentError(f"ngspice failed ({detail})")
    return result.stdout


def burst_levels(time, output, schedule, tone_dbm=TONE_DBM, check=False):
    """Noiseless readings (dB over the EMF), 16 x 3, of one pass of bursts."""
    reference = emf_peak(tone_dbm)
    table = np.empty((CODES, len(TONES_HZ)))
    for code in range(CODES):
        for tone, frequency in enumerate(TONES_HZ):
            start, stop = schedule.reading_window(code, tone, check)
            try:
                table[code, tone] = level_db(time, output, frequency, start, stop, reference)
            except BurstError as error:
                raise InstrumentError(f"code {code}, tone {tone}: {error}") from None
    return table


# ------------------------------------------------------------------------------
# Instrument
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Readings:
    sweep: np.ndarray
    tester: np.ndarray
    check: np.ndarray
    points: int


class SpiceInstrument:
    """Tester readings from one ngspice run of the macro.

    The run holds the AC sweep of every code and the transient of the
    tester's procedure. Each read() adds Gaussian noise (noise_db rms,
    seeded) to the noiseless burst reading and rounds to step_db.
    """

    def __init__(self, header, netlist, run_dir, root=".", seed=1,
                 schedule=Schedule(), tone_dbm=TONE_DBM, noise_db=NOISE_DB,
                 step_db=STEP_DB, timeout=TIMEOUT_S):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.run_dir = Path(run_dir)
        self.root = Path(root)
        self.schedule = schedule
        self.tone_dbm = tone_dbm
        self.noise_db = noise_db
        self.step_db = step_db
        self.timeout = timeout
        self.generator = np.random.default_rng(seed)
        self.readings = None

    def run(self):
        if self.readings is None:
            self.readings = self.simulate()
        return self.readings

    def sweep(self):
        return self.run().sweep.copy()

    def read(self, code):
        if not 0 <= code < CODES:
            raise InstrumentError(f"code {code} out of range")
        raw = self.run().tester[code]
        noisy = raw + self.generator.normal(0.0, self.noise_db, raw.shape)
        return np.round(noisy / self.step_db) * self.step_db

    def simulate(self):
        for path in (self.header, self.netlist,
                     self.root / "cells" / "ophrys_tank.spice",
                     self.root / "benches" / "macro.spice",
                     self.root / "benches" / "load.spice"):
            if not path.is_file():
                raise InstrumentError(f"{path}: no such file")
        if not self.run_dir.is_dir():
            raise InstrumentError(f"{self.run_dir}: no such folder")

        record = self.run_dir / RECORD_NAME
        record.unlink(missing_ok=True)
        write_deck(self.run_dir / DECK_NAME, self.header, self.netlist, self.root,
                   self.schedule, self.tone_dbm)
        stdout = run_ngspice(self.run_dir, DECK_NAME, LOG_NAME, self.timeout)
        sweep = parse_sweep(stdout)

        try:
            time, columns = read_record(record)
        except BurstError as error:
            raise InstrumentError(str(error)) from None
        output = columns["v(outp)"] - columns["v(outn)"]
        return Readings(sweep=sweep,
                        tester=burst_levels(time, output, self.schedule, self.tone_dbm),
                        check=burst_levels(time, output, self.schedule, self.tone_dbm,
                                           check=True),
                        points=len(time))
