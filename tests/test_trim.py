# ==============================================================================
# test_trim.py  Code pick on model tank readings
# ==============================================================================

import numpy as np
import pytest

from ophrys.trim import CODES, TONES_HZ, TrimError, pick, trim

DRAWS = 200


def tank_readings(centre_code=5.0):
    """Readings (dB) of a 2 nH, 300 Ohm parallel tank, Q near 10.

    Each code adds 20 fF to the tank, and centre_code sets the code that
    centres it on 2.4425 GHz.
    """
    inductance = 2e-9
    centre = 1 / (inductance * (2 * np.pi * 2.4425e9) ** 2)
    codes = np.arange(CODES)[:, None]
    capacitance = centre + (codes - centre_code) * 20e-15
    omega = 2 * np.pi * np.array(TONES_HZ)[None, :]
    admittance = 1 / 300 + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return 20 * np.log10(600 * 5e-3 / np.abs(admittance) / 300)


def noisy_misses(noise_db, step_db, seed=11):
    """Count draws whose pick lies more than one code from the noiseless one."""
    raw = tank_readings()
    reference = pick(raw).code
    rng = np.random.default_rng(seed)
    misses = 0
    for _ in range(DRAWS):
        noisy = raw + rng.normal(0.0, noise_db, raw.shape)
        quantised = np.round(noisy / step_db) * step_db
        if abs(pick(quantised).code - reference) > 1:
            misses += 1
    return misses


# ------------------------------------------------------------------------------
# Noiseless pick
# ------------------------------------------------------------------------------

def test_noiseless_model():
    readings = tank_readings()
    assert pick(readings).code == 5
    assert not pick(readings).end_code
    assert pick(tank_readings(centre_code=9.2)).code == 9


def test_mapping_matches_array():
    readings = tank_readings()
    mapping = {code: list(readings[code]) for code in reversed(range(CODES))}
    assert pick(mapping) == pick(readings)


def test_trim_reads_every_code_once():
    class Counting:
        def __init__(self):
            self.codes = []

        def read(self, code):
            self.codes.append(code)
            return tank_readings()[code]

    instrument = Counting()
    assert trim(instrument).code == 5
    assert sorted(instrument.codes) == list(range(CODES))


# ------------------------------------------------------------------------------
# Noise and quantisation
# ------------------------------------------------------------------------------
# The two neighbours of code 5 sit 0.24 dB lower and the next codes 0.53 dB
# lower, so a miss needs a 0.53 dB swing between two weakest tones.

def test_instrument_noise():
    # 0.05 dB rms and 0.1 dB steps put 0.53 dB beyond 7 sigma, so no miss
    assert noisy_misses(0.05, 0.1) == 0


def test_noise_0p1_db():
    # 0.53 dB is 3.7 sigma of the difference, about 2e-4 per draw
    assert noisy_misses(0.1, 0.1) <= 2


def test_noise_0p2_db():
    # 0.53 dB is 1.9 sigma of the difference, about 6 % per draw
    assert noisy_misses(0.2, 0.1) <= DRAWS // 10


def test_quantisation_0p5_db():
    # Codes 4 to 6 read 9.0 dB after rounding, and code 7 joins the tie
    # (winning it for being nearer the middle) when noise lifts its 8.63 dB
    # floor past 8.75 dB, about 0.6 % per draw.
    assert pick(np.round(tank_readings() / 0.5) * 0.5).code == 6
    assert noisy_misses(0.05, 0.5) <= DRAWS // 20


# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

def flat_table(level=-10.0):
    return np.full((CODES, len(TONES_HZ)), level)


@pytest.mark.parametrize("near, far", [(6, 3), (9, 12), (10, 2), (5, 13)])
def test_tie_nearer_middle_wins(near, far):
    readings = flat_table()
    readings[near] = readings[far] = [-3.0, -2.0, -2.5]
    assert pick(readings).code == near


@pytest.mark.parametrize("codes", [(7, 8), (8, 7), (0, 15), (15, 0), (3, 12), (12, 3)])
def test_tie_equal_distance_lower_wins(codes):
    readings = flat_table()
    for code in codes:
        readings[code] = [-1.0, -4.0, -2.0]
    assert pick(readings).code == min(codes)


@pytest.mark.parametrize("order", [(4, 11), (11, 4)])
def test_tie_in_mapping_order(order):
    readings = {code: [-10.0, -10.0, -10.0] for code in range(CODES)}
    for code in order:
        readings[code] = [-2.0, -1.0, -1.5]
    mapping = {code: readings[code] for code in (order + tuple(set(range(CODES)) - set(order)))}
    assert pick(mapping).code == 4


def test_weakest_tone_decides():
    readings = flat_table()
    readings[2] = [0.0, -5.0, 0.0]
    readings[13] = [-4.0, -4.0, -4.0]
    assert pick(readings).code == 13
    readings[2], readings[13] = readings[13].copy(), readings[2].copy()
    assert pick(readings).code == 2


# ------------------------------------------------------------------------------
# End codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("centre_code, code", [(-3.0, 0), (19.0, 15)])
def test_end_code_reported(centre_code, code):
    result = pick(tank_readings(centre_code))
    assert result.code == code
    assert result.end_code


# ------------------------------------------------------------------------------
# Refused readings
# ------------------------------------------------------------------------------

def test_nan_refused():
    readings = tank_readings()
    readings[9, 1] = np.nan
    with pytest.raises(TrimError, match="finite"):
        pick(readings)


def test_infinite_refused():
    readings = tank_readings()
    readings[0, 2] = -np.inf
    with pytest.raises(TrimError, match="finite"):
        pick(readings)


def test_missing_code_refused():
    with pytest.raises(TrimError, match="shape"):
        pick(tank_readings()[:15])
    mapping = {code: tank_readings()[code] for code in range(CODES) if code != 7}
    with pytest.raises(TrimError, match="codes"):
        pick(mapping)


def test_missing_tone_refused():
    with pytest.raises(TrimError, match="shape"):
        pick(tank_readings()[:, :2])
    mapping = {code: tank_readings()[code] for code in range(CODES)}
    mapping[4] = mapping[4][:2]
    with pytest.raises(TrimError):
        pick(mapping)


def test_flat_refused():
    readings = flat_table()
    readings[:, 1] = np.arange(CODES)
    with pytest.raises(TrimError, match="flat"):
        pick(readings)
