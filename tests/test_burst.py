# ==============================================================================
# test_burst.py  Burst amplitude fit on known records
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from ophrys.burst import BurstError, amplitude, level_db, read_record

CASES = Path(__file__).parent / "cases"
WANTED_HZ = 2.4425e9
NEIGHBOUR_HZ = 2.405e9
BEAT_S = 1 / (WANTED_HZ - NEIGHBOUR_HZ)


def uneven_grid(start, stop, seed=3):
    """Time points with steps of 1 to 12 ps, denser in the first half."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1e-12, 12e-12, int(2 * (stop - start) / 6e-12))
    time = start + np.cumsum(steps)
    middle = (start + stop) / 2
    dense = generator.uniform(start, middle, len(time) // 2)
    time = np.unique(np.concatenate(([start], time[time < stop], dense, [stop])))
    return time


def tone(time, peak, frequency=WANTED_HZ, phase=0.7):
    return peak * np.cos(2 * np.pi * frequency * time + phase)


# ------------------------------------------------------------------------------
# Known tones
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("peak, phase", [(8.94e-3, 0.7), (0.0317, -2.1), (1.5, 3.0)])
def test_amplitude_and_phase(peak, phase):
    time = uneven_grid(0.0, 10e-9)
    value = 1.8 + tone(time, peak, phase=phase)
    reading = level_db(time, value, WANTED_HZ, 7e-9, 10e-9, 8.94e-3)
    assert reading == pytest.approx(20 * math.log10(peak / 8.94e-3), abs=0.01)


def test_factor_of_two_and_frequency():
    time = uneven_grid(0.0, 10e-9)
    value = tone(time, 0.02)
    assert amplitude(time, value, WANTED_HZ, 6e-9, 9e-9) == pytest.approx(0.02, rel=1e-3)
    assert amplitude(time, 2 * value, WANTED_HZ, 6e-9, 9e-9) == pytest.approx(0.04, rel=1e-3)
    # Over one beat period the fit at the neighbouring tone sees almost nothing
    time = uneven_grid(0.0, BEAT_S)
    found = amplitude(time, tone(time, 0.02), NEIGHBOUR_HZ, 0.0, BEAT_S)
    assert found < 0.02 * 0.01


def test_level_is_against_reference():
    time = uneven_grid(0.0, 10e-9)
    value = tone(time, 0.1)
    assert level_db(time, value, WANTED_HZ, 7e-9, 10e-9, 0.01) == pytest.approx(20.0, abs=0.01)
    assert level_db(time, value, WANTED_HZ, 7e-9, 10e-9, 1.0) == pytest.approx(-20.0, abs=0.01)


# ------------------------------------------------------------------------------
# Neighbouring tone
# ------------------------------------------------------------------------------

def test_neighbour_over_beat_period():
    # Over one beat period an equal neighbour leaves only its sum-frequency
    # residue, 0.015 dB. Without the spacing weights the dense half of the
    # grid would count twice and the reading would move by over 2 dB.
    time = uneven_grid(0.0, BEAT_S)
    value = tone(time, 0.02) + tone(time, 0.02, NEIGHBOUR_HZ, phase=1.9)
    found = level_db(time, value, WANTED_HZ, 0.0, BEAT_S, 0.02)
    assert abs(found) < 0.03


def test_neighbour_ringing_down_before_window():
    # The previous burst decays with the tank's 1 ns from 10 ns on, and the
    # reading from 17 to 20 ns stays within 0.01 dB
    time = uneven_grid(0.0, 20e-9)
    ringing = np.where(time < 10e-9, 1.0, np.exp(-(time - 10e-9) / 1e-9))
    envelope = np.clip((time - 10e-9) / 1e-9, 0.0, 1.0)
    value = ringing * tone(time, 0.02, NEIGHBOUR_HZ) + envelope * tone(time, 0.02)
    found = level_db(time, value, WANTED_HZ, 17e-9, 20e-9, 0.02)
    assert abs(found) < 0.01


def test_weak_neighbour_in_short_window():
    # A neighbour 40 dB down inside a 3 ns window moves the reading by at
    # most 20 log10(1.01) = 0.086 dB
    time = uneven_grid(0.0, 10e-9)
    for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False):
        value = tone(time, 0.02) + tone(time, 2e-4, NEIGHBOUR_HZ, phase=phase)
        found = level_db(time, value, WANTED_HZ, 7e-9, 10e-9, 0.02)
        assert abs(found) < 0.086


# ------------------------------------------------------------------------------
# Refused windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (8e-9, 11e-9), (12e-9, 14e-9)])
def test_window_outside_record(start, stop):
    time = uneven_grid(0.0, 10e-9)
    with pytest.raises(BurstError, match="outside the record"):
        amplitude(time, tone(time, 0.02), WANTED_HZ, start, stop)


def test_window_reversed():
    time = uneven_grid(0.0, 10e-9)
    with pytest.raises(BurstError, match="bad window"):
        amplitude(time, tone(time, 0.02), WANTED_HZ, 9e-9, 7e-9)


def test_too_few_points():
    # Three points a period cannot hold a sine and cosine reliably
    time = np.arange(0.0, 10e-9, 1 / WANTED_HZ / 3)
    with pytest.raises(BurstError, match="points in window"):
        amplitude(time, tone(time, 0.02), WANTED_HZ, 6e-9, 9e-9)


def test_gap_in_window():
    time = uneven_grid(0.0, 10e-9)
    time = time[(time < 7.5e-9) | (time > 7.8e-9)]
    with pytest.raises(BurstError, match="gap"):
        amplitude(time, tone(time, 0.02), WANTED_HZ, 7e-9, 10e-9)


def test_nan_in_window():
    time = uneven_grid(0.0, 10e-9)
    value = tone(time, 0.02)
    value[np.searchsorted(time, 8e-9)] = np.nan
    with pytest.raises(BurstError, match="finite"):
        amplitude(time, value, WANTED_HZ, 7e-9, 10e-9)


def test_no_tone():
    time = uneven_grid(0.0, 10e-9)
    with pytest.raises(BurstError, match="no tone"):
        level_db(time, np.zeros_like(time), WANTED_HZ, 7e-9, 10e-9, 8.94e-3)


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

def test_record_read():
    time, columns = read_record(CASES / "burst_record.txt")
    output = columns["v(outp)"] - columns["v(outn)"]
    assert len(time) == 121
    assert amplitude(time, output, WANTED_HZ, 1e-9, 2e-9) == pytest.approx(0.02, rel=1e-4)


@pytest.mark.parametrize("name, message", [
    ("burst_garbled.txt", "garbled line"),
    ("burst_truncated.txt", "fields"),
    ("burst_columns.txt", "columns"),
    ("burst_backward.txt", "does not rise"),
    ("burst_nan.txt", "finite"),
    ("burst_empty.txt", "empty"),
    ("burst_absent.txt", "no such file"),
])
def test_record_refused(name, message):
    with pytest.raises(BurstError, match=message):
        read_record(CASES / name)
