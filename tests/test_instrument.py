# ==============================================================================
# test_instrument.py  ngspice instrument and trim bench on a stand-in tank
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ophrys.instrument import InstrumentError, SpiceInstrument, parse_sweep
from ophrys.trim import CODES, TONES_HZ, pick, trim

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "stand_in"
HEADER = STAND_IN / "header.spice"
CORE = STAND_IN / "core.spice"


def stand_in_gain():
    """Differential gain (dB) of the stand-in: 2 x 5 mS into each side's tank."""
    codes = np.arange(CODES)[:, None]
    capacitance = 2.023e-12 + codes * 20e-15
    omega = 2 * np.pi * np.array(TONES_HZ)[None, :]
    admittance = 1 / 300 + 1j * omega * capacitance + 1 / (1j * omega * 2e-9)
    return 20 * np.log10(2 * 5e-3 / np.abs(admittance))


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    instrument = SpiceInstrument(HEADER, CORE, tmp_path_factory.mktemp("sweep"),
                                 root=STAND_IN, seed=1)
    return instrument.sweep()


def instrument_at(tmp_path, seed, **options):
    return SpiceInstrument(HEADER, CORE, tmp_path, root=STAND_IN, seed=seed, **options)


# ------------------------------------------------------------------------------
# Sweep and readings
# ------------------------------------------------------------------------------

def test_sweep_matches_tank(swept):
    assert swept.shape == (CODES, 3)
    assert np.max(np.abs(swept - stand_in_gain())) < 0.01
    assert pick(swept).code == 5


def test_one_run_per_instrument(tmp_path):
    instrument = instrument_at(tmp_path, seed=1)
    first = instrument.sweep()
    (tmp_path / "trim_sweep.sp").unlink()
    assert np.array_equal(instrument.sweep(), first)
    instrument.read(3)
    assert not (tmp_path / "trim_sweep.sp").exists()


def test_readings_quantised_and_near(tmp_path, swept):
    instrument = instrument_at(tmp_path, seed=7)
    readings = np.array([instrument.read(code) for code in range(CODES)])
    steps = readings / 0.1
    assert np.allclose(steps, np.round(steps), atol=1e-9)
    # 0.05 dB rms noise plus 0.05 dB rounding stays inside 0.3 dB
    assert np.max(np.abs(readings - swept)) < 0.3
    assert np.any(np.abs(readings - np.round(swept, 1)) > 0.05)


def test_seed_repeats(tmp_path):
    runs = []
    for folder, seed in (("first", 4), ("second", 4), ("other", 5)):
        (tmp_path / folder).mkdir()
        instrument = instrument_at(tmp_path / folder, seed=seed)
        runs.append(np.array([instrument.read(code) for code in range(CODES)]))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_trim_near_sweep(tmp_path, swept):
    instrument = instrument_at(tmp_path, seed=1)
    assert abs(trim(instrument).code - pick(swept).code) <= 1


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    instrument = SpiceInstrument(HEADER, STAND_IN / "absent.spice", tmp_path, root=STAND_IN)
    with pytest.raises(InstrumentError, match="no such file"):
        instrument.sweep()


def test_ngspice_error(tmp_path):
    instrument = SpiceInstrument(HEADER, STAND_IN / "broken_core.spice", tmp_path, root=STAND_IN)
    with pytest.raises(InstrumentError, match="ngspice failed"):
        instrument.sweep()


def test_missing_output_node(tmp_path):
    root = CASES / "no_outn"
    (root / "cells").mkdir(parents=True, exist_ok=True)
    (root / "benches").mkdir(exist_ok=True)
    shutil.copy(STAND_IN / "cells" / "ophrys_tank.spice", root / "cells")
    fixture = (STAND_IN / "benches" / "fixture.spice").read_text()
    (root / "benches" / "fixture.spice").write_text(fixture.replace("outn", "outm"))
    instrument = SpiceInstrument(HEADER, CORE, tmp_path, root=root)
    with pytest.raises(InstrumentError, match="ngspice failed"):
        instrument.sweep()


def test_timeout(tmp_path):
    instrument = instrument_at(tmp_path, seed=1, timeout=0.001)
    with pytest.raises(InstrumentError, match="timed out"):
        instrument.sweep()


def log_for(table, tones=TONES_HZ):
    lines = ["Circuit: ophrys-tank trim sweep"]
    for code, row in enumerate(table):
        lines.append(f"trim_code {code}")
        lines += [f"tone[{index}] = {tone:.9e}" for index, tone in enumerate(tones)]
        lines += [f"gain[{index}] = {value:.9e}" for index, value in enumerate(row)]
    return "\n".join(lines)


def test_parse_round_trip():
    table = stand_in_gain()
    assert np.allclose(parse_sweep(log_for(table)), table, atol=1e-8)


def test_parse_missing_number():
    lines = log_for(stand_in_gain()).splitlines()
    lines.remove(next(line for line in lines if line.startswith("gain[2]")))
    with pytest.raises(InstrumentError, match="code 0: reading 2 missing"):
        parse_sweep("\n".join(lines))


def test_parse_missing_code():
    text = log_for(stand_in_gain()).split("trim_code 15")[0]
    with pytest.raises(InstrumentError, match="no reading for code 15"):
        parse_sweep(text)


def test_parse_wrong_tone():
    text = log_for(stand_in_gain(), tones=(2.405e9, 2.44e9, 2.48e9))
    with pytest.raises(InstrumentError, match="tone 1"):
        parse_sweep(text)


def test_parse_garbled_value():
    text = log_for(stand_in_gain()).replace("gain[1] = ", "gain[1] = x", 1)
    with pytest.raises(InstrumentError):
        parse_sweep(text)


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def run_bench(tmp_path, **overrides):
    environment = dict(os.environ)
    environment.update({
        "PYTHONPATH": str(ROOT),
        "SIGNOFF_HEADER": str(HEADER),
        "SIGNOFF_NETLIST": str(CORE),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_SEED": "",
    })
    environment.update(overrides)
    return subprocess.run([sys.executable, "-m", "ophrys.trimbench"], cwd=STAND_IN,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_bench_prints_figures(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["code_error", "code_trim", "code_sweep", "end_code"]
    assert figures["code_sweep"] == "5"
    assert int(figures["code_error"]) == abs(int(figures["code_trim"]) - 5)
    assert int(figures["code_error"]) <= 1
    assert figures["end_code"] == "0"

    again = run_bench(tmp_path, SIGNOFF_SEED="1")
    assert again.stdout == done.stdout


def test_bench_missing_environment(tmp_path):
    done = run_bench(tmp_path, SIGNOFF_NETLIST="")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_NETLIST" in done.stderr


def test_bench_ngspice_failure(tmp_path):
    done = run_bench(tmp_path, SIGNOFF_NETLIST=str(STAND_IN / "broken_core.spice"))
    assert done.returncode != 0
    assert done.stdout == ""
