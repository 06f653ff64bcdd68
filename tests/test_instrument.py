# ==============================================================================
# test_instrument.py  Tester deck, readings and trim bench on a stand-in core
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ophrys.instrument import (InstrumentError, Schedule, SpiceInstrument, burst_levels,
                               emf_peak, parse_sweep, write_deck)
from ophrys.trim import CODES, TONES_HZ, pick, trim

ROOT = Path(__file__).parent.parent
STAND_IN = Path(__file__).parent / "cases" / "trim_stand_in"
HEADER = STAND_IN / "header.spice"
CORE = STAND_IN / "core.spice"
VDD = 1.8

# A short wait keeps the stand-in run quick, and its switches flip 16 ns
# after each change
SHORT = Schedule(wait=50e-9)


def stand_in_gain():
    """Gain (dB) of the stand-in macro from the source EMF, 16 x 3."""
    omega = 2 * np.pi * np.array(TONES_HZ)[None, :]
    codes = np.arange(CODES)[:, None]
    coupling = 1 / (1j * omega * 100e-12)
    drive = 50 / (100 + coupling)
    capacitance = 836e-15 + 25e-15 + 100e-15 + codes * 20e-15
    admittance = (1 / (1j * omega * 4e-9 + 6.13 + 0.5) + 1j * omega * capacitance
                  + 1 / 2000)
    return 20 * np.log10(np.abs(2 * 5e-3 * drive / admittance))


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    instrument = SpiceInstrument(HEADER, CORE, tmp_path_factory.mktemp("run"),
                                 root=ROOT, schedule=SHORT)
    return instrument.run()


def instrument_with(readings, seed, **options):
    """An instrument that serves the module's run rather than simulating."""
    instrument = SpiceInstrument(HEADER, CORE, ".", root=ROOT, seed=seed,
                                 schedule=SHORT, **options)
    instrument.readings = readings
    return instrument


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_elements(text):
    """Each element line of a deck, with its continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return {line.split()[0]: line for line in joined
            if line.strip() and line[0] not in "*."}


def corners(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(field.rstrip("n")) * 1e-9 for field in body[0::2]]
    levels = [VDD if field == "{vdd}" else float(field) for field in body[1::2]]
    return np.array(times), np.array(levels)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("deck") / "deck.sp"
    write_deck(path, HEADER, CORE, ROOT, Schedule())
    return deck_elements(path.read_text())


def pin_level(deck, bit, time):
    times, levels = corners(deck[f"Vcode{bit}"])
    assert f"d_code{bit}" == deck[f"Vcode{bit}"].split()[1]
    return np.interp(time, times, levels)


def test_code_pins(deck):
    schedule = Schedule()
    for code in range(CODES):
        for time in (schedule.change(code) + 2 * schedule.pin_edge,
                     *schedule.reading_window(code, 0),
                     *schedule.reading_window(code, 2, check=True)):
            levels = [pin_level(deck, bit, time) for bit in range(4)]
            assert levels == [VDD * ((code >> bit) & 1) for bit in range(4)], code


def test_code_five_bits(deck):
    time = np.mean(Schedule().reading_window(5, 1))
    assert pin_level(deck, 3, time) == 0
    assert pin_level(deck, 2, time) == VDD
    assert pin_level(deck, 1, time) == 0
    assert pin_level(deck, 0, time) == VDD


def test_code_changes_on_time(deck):
    schedule = Schedule()
    change = schedule.change(8)
    before = [pin_level(deck, bit, change - 1e-12) for bit in range(4)]
    after = [pin_level(deck, bit, change + 2 * schedule.pin_edge) for bit in range(4)]
    assert before == [VDD, VDD, VDD, 0]
    assert after == [0, 0, 0, VDD]
    assert [pin_level(deck, bit, 1e-9) for bit in range(4)] == [VDD] * 4


def test_bursts(deck):
    schedule = Schedule()
    terms = deck["Btone"].split("v = ")[1].split(" + ")
    for tone, (term, frequency) in enumerate(zip(terms, TONES_HZ)):
        assert term.startswith(f"v(envelope{tone}) * sin(2 * pi * {frequency:.6g} * time)")
    envelopes = [corners(deck[f"Venv{tone}"]) for tone in range(3)]

    for code in range(CODES):
        quiet = schedule.change(code) + schedule.wait / 2
        assert all(np.interp(quiet, *envelope) == 0 for envelope in envelopes)
        for check in (False, True):
            for tone in range(3):
                start = schedule.burst_start(code, tone, check)
                window = schedule.reading_window(code, tone, check)
                assert window[0] >= start + schedule.edge
                for time in window:
                    levels = [np.interp(time, *envelope) for envelope in envelopes]
                    expected = [pytest.approx(0.0, abs=1e-9)] * 3
                    expected[tone] = pytest.approx(8.944e-3, rel=1e-3)
                    assert levels == expected, (code, tone, check)


def test_schedule_times():
    schedule = Schedule(wait=200e-9, burst=12e-9)
    assert schedule.burst_start(3, 1) == pytest.approx(schedule.change(3) + 212e-9)
    assert schedule.burst_start(3, 1, check=True) == pytest.approx(schedule.change(3) + 612e-9)
    assert schedule.reading_window(0, 2)[1] == pytest.approx(schedule.lead + 236e-9)
    assert schedule.test_time == pytest.approx(16 * 236e-9)
    assert schedule.reading_window(CODES - 1, 2, check=True)[1] < schedule.stop


def test_tone_level():
    assert emf_peak(-40) == pytest.approx(8.944e-3, rel=1e-4)
    assert emf_peak(-20) == pytest.approx(89.44e-3, rel=1e-4)


# ------------------------------------------------------------------------------
# Stand-in run
# ------------------------------------------------------------------------------

def test_sweep_matches_stand_in(readings):
    assert np.max(np.abs(readings.sweep - stand_in_gain())) < 0.01
    assert pick(readings.sweep).code == pick(stand_in_gain()).code == 5


def test_bursts_match_sweep(readings):
    # The trapezoidal step's phase error keeps the bursts within 0.08 dB
    assert np.max(np.abs(readings.tester - readings.sweep)) < 0.08
    # The previous tone's ring-down meets the two passes at different phases
    assert np.max(np.abs(readings.check - readings.tester)) < 0.03


def test_readings_quantised_and_near(readings):
    instrument = instrument_with(readings, seed=7)
    table = np.array([instrument.read(code) for code in range(CODES)])
    steps = table / 0.1
    assert np.allclose(steps, np.round(steps), atol=1e-9)
    # 0.05 dB rms noise plus 0.05 dB rounding stays inside 0.3 dB
    assert np.max(np.abs(table - readings.tester)) < 0.3
    assert np.any(np.abs(table - np.round(readings.tester, 1)) > 0.05)


def test_seed_repeats(readings):
    runs = []
    for seed in (4, 4, 5):
        instrument = instrument_with(readings, seed)
        runs.append(np.array([instrument.read(code) for code in range(CODES)]))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_trim_near_sweep(readings):
    assert abs(trim(instrument_with(readings, seed=1)).code - 5) <= 1


def test_short_wait_caught(tmp_path):
    # At 5 ns the switches have not flipped, and at 15 ns they have
    instrument = SpiceInstrument(HEADER, CORE, tmp_path, root=ROOT,
                                 schedule=Schedule(wait=5e-9))
    result = instrument.run()
    assert np.max(np.abs(result.tester - result.check)) > 0.5


def test_record_too_short(readings):
    schedule = Schedule()
    time = np.linspace(0, schedule.stop / 2, 200000)
    output = 0.02 * np.sin(2 * np.pi * TONES_HZ[0] * time)
    with pytest.raises(InstrumentError, match="outside the record"):
        burst_levels(time, output, schedule)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    instrument = SpiceInstrument(HEADER, STAND_IN / "absent.spice", tmp_path, root=ROOT)
    with pytest.raises(InstrumentError, match="no such file"):
        instrument.run()


def test_ngspice_error(tmp_path):
    instrument = SpiceInstrument(HEADER, STAND_IN / "broken_core.spice", tmp_path, root=ROOT)
    with pytest.raises(InstrumentError, match="ngspice failed"):
        instrument.run()


def test_timeout(tmp_path):
    instrument = SpiceInstrument(HEADER, CORE, tmp_path, root=ROOT, timeout=0.001)
    with pytest.raises(InstrumentError, match="timed out"):
        instrument.run()


# ------------------------------------------------------------------------------
# AC log
# ------------------------------------------------------------------------------

def log_for(table, tones=TONES_HZ):
    lines = ["Circuit: ophrys-tank trim on the tester"]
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


def test_parse_garbled_marker():
    text = log_for(stand_in_gain()).replace("trim_code 4", "trim_code four")
    with pytest.raises(InstrumentError, match="garbled marker"):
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
    return subprocess.run([sys.executable, "-m", "ophrys.trimbench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_bench_prints_figures(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["code_error", "code_trim", "code_sweep", "end_code",
                             "test_time_us", "settle_error_db", "reading_error_db",
                             "wait_ns", "tone_dbm", "tran_points"]
    assert figures["code_sweep"] == "5"
    assert int(figures["code_error"]) == abs(int(figures["code_trim"]) - 5)
    assert int(figures["code_error"]) <= 1
    assert figures["end_code"] == "0"
    assert float(figures["test_time_us"]) == pytest.approx(16 * 0.324)
    assert float(figures["settle_error_db"]) < 0.03
    assert float(figures["reading_error_db"]) < 0.08
    assert figures["wait_ns"] == "300"
    assert figures["tone_dbm"] == "-40"
    assert int(figures["tran_points"]) > 10000


def test_bench_missing_environment(tmp_path):
    done = run_bench(tmp_path, SIGNOFF_NETLIST="")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_NETLIST" in done.stderr


def test_bench_ngspice_failure(tmp_path):
    done = run_bench(tmp_path, SIGNOFF_NETLIST=str(STAND_IN / "broken_core.spice"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1
