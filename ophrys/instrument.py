# ==============================================================================
# instrument.py  ngspice tank sweep served as tester readings
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np

from ophrys.trim import CODES, TONES_HZ

DECK_NAME = "trim_sweep.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NOISE_DB = 0.05
STEP_DB = 0.1
TIMEOUT_S = 300.0


class InstrumentError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck and parser
# ------------------------------------------------------------------------------

def write_deck(path, header, netlist, root):
    root = Path(root).resolve()
    codes = " ".join(str(code) for code in range(CODES))
    lines = [
        "ophrys-tank trim sweep",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {root / 'cells' / 'ophrys_tank.spice'}",
        f".include {root / 'benches' / 'fixture.spice'}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=9",
        f"foreach code {codes}",
        "  alterparam code=$code",
        "  reset",
        "  ac lin 3 2.405g 2.48g",
        "  let tone = real(frequency)",
        "  let gain = db(v(outp) - v(outn))",
        "  echo trim_code $code",
        "  print tone[0] tone[1] tone[2] gain[0] gain[1] gain[2]",
        "end",
        ".endc",
        "",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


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


# ------------------------------------------------------------------------------
# Instrument
# ------------------------------------------------------------------------------

class SpiceInstrument:
    """Tester readings from one ngspice sweep of every tank code.

    Each read() adds Gaussian noise (noise_db rms, seeded) to the noiseless
    sweep and rounds to step_db.
    """

    def __init__(self, header, netlist, run_dir, root=".", seed=1,
                 noise_db=NOISE_DB, step_db=STEP_DB, timeout=TIMEOUT_S):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.run_dir = Path(run_dir)
        self.root = Path(root)
        self.noise_db = noise_db
        self.step_db = step_db
        self.timeout = timeout
        self.generator = np.random.default_rng(seed)
        self.table = None

    def sweep(self):
        if self.table is None:
            self.table = self.simulate()
        return self.table.copy()

    def read(self, code):
        if not 0 <= code < CODES:
            raise InstrumentError(f"code {code} out of range")
        raw = self.sweep()[code]
        noisy = raw + self.generator.normal(0.0, self.noise_db, raw.shape)
        return np.round(noisy / self.step_db) * self.step_db

    def simulate(self):
        for path in (self.header, self.netlist,
                     self.root / "cells" / "ophrys_tank.spice",
                     self.root / "benches" / "fixture.spice"):
            if not path.is_file():
                raise InstrumentError(f"{path}: no such file")
        if not self.run_dir.is_dir():
            raise InstrumentError(f"{self.run_dir}: no such folder")

        # The kit needs hsa mode, which only a .spiceinit can set before the
        # deck is read, so the project one is placed when the folder lacks it.
        spiceinit = self.run_dir / ".spiceinit"
        if not spiceinit.exists():
            spiceinit.write_text(SPICEINIT)
        deck = self.run_dir / DECK_NAME
        write_deck(deck, self.header, self.netlist, self.root)

        try:
            result = subprocess.run(["ngspice", "-b", DECK_NAME], cwd=self.run_dir,
                                    capture_output=True, text=True,
                                    timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise InstrumentError(f"ngspice timed out after {self.timeout:g} s") from None
        except OSError as error:
            raise InstrumentError(f"cannot run ngspice ({error})") from None

        log = result.stdout + result.stderr
        (self.run_dir / "trim_sweep.log").write_text(log)
        errors = ngspice_errors(log)
        if result.returncode != 0 or errors:
            detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
            raise InstrumentError(f"ngspice failed ({detail})")
        return parse_sweep(result.stdout)
