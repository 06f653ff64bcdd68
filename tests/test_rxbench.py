# ==============================================================================
# test_rxbench.py  Known answers for the receiver bench's own arithmetic
# ==============================================================================

import math

import pytest

from ophrys import rxbench


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

def test_switch_term_known_answer():
    # 10 kOhm || 1 kOhm at 16.85 C against 100 Ohm and an EMF gain of 5
    nf_db, added = rxbench.noise_figure(3.0, 500.0, 20 * math.log10(10.0), 16.85)
    expected = (1 / (1 / 10e3 + 1 / 1e3)) / (100 * 25)
    assert added == pytest.approx(expected, rel=1e-4)
    assert nf_db == pytest.approx(10 * math.log10(10 ** 0.3 + expected), abs=1e-6)


def test_switch_term_follows_gain_squared():
    # Twice the gain gives a quarter of the added factor, which catches a
    # voltage taken as a power
    _, low = rxbench.noise_figure(3.0, 500.0, 14.0, 27.0)
    _, high = rxbench.noise_figure(3.0, 500.0, 14.0 + 20 * math.log10(2), 27.0)
    assert low / high == pytest.approx(4.0, rel=1e-9)


def test_wider_switch_adds_less_noise_in_both_orders():
    _, narrow = rxbench.noise_figure(3.0, 900.0, 16.0, 27.0)
    _, wide = rxbench.noise_figure(3.0, 300.0, 16.0, 27.0)
    assert wide < narrow
    assert rxbench.noise_figure(3.0, 300.0, 16.0, 27.0)[0] < rxbench.noise_figure(3.0, 900.0, 16.0, 27.0)[0]


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_values_take_the_last_print():
    log = "\n".join([
        "best_code = 3.000000e+00",
        "best_code = 4.000000e+00",
        "gain_ref_db = 1.886694e+01",
        "switch_ohm = 4.794800e+02",
        "tran_points = 7.785200e+04",
    ])
    values = rxbench.printed_values(log)
    assert values["best_code"] == 4
    assert values["switch_ohm"] == pytest.approx(479.48)


def test_printed_values_missing_fails():
    with pytest.raises(rxbench.BenchError, match="switch_ohm"):
        rxbench.printed_values("best_code = 4\ngain_ref_db = 18.9\ntran_points = 1\n")


def test_printed_values_garbled_fails():
    log = "best_code = 4\ngain_ref_db = nan-ish\nswitch_ohm = 480\ntran_points = 1\n"
    with pytest.raises(rxbench.BenchError, match="gain_ref_db"):
        rxbench.printed_values(log)


def test_printed_values_not_finite_fails():
    log = "best_code = 4\ngain_ref_db = nan\nswitch_ohm = 480\ntran_points = 1\n"
    with pytest.raises(rxbench.BenchError, match="gain_ref_db"):
        rxbench.printed_values(log)
