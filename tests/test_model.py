# ==============================================================================
# test_model.py  Two-port model, its table and its bench measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from ophrys import model, modelbench
from ophrys.post import PostError
from ophrys.trim import CODES

CASES = Path(__file__).parent / "cases"

GRID = np.linspace(1.8e9, 2.9e9, 441)
COIL_H = 4e-9
COIL_OHM = 2 * np.pi * 2.4425e9 * 4e-9 / 10 + 0.5
SIDE_F = 25e-15 + 100e-15


class Open:
    """No load at the output port."""

    def output_admittance(self, frequency):
        return np.zeros_like(np.asarray(frequency, dtype=float), dtype=complex)


def table_of(y11, y12, y21, y22, frequency=GRID):
    """A table from per-code functions of frequency."""
    y = np.empty((CODES, len(frequency), 2, 2), dtype=complex)
    for code in range(CODES):
        y[code, :, 0, 0] = y11(code, frequency)
        y[code, :, 0, 1] = y12(code, frequency)
        y[code, :, 1, 0] = y21(code, frequency)
        y[code, :, 1, 1] = y22(code, frequency)
    return model.Table(frequency, y)


# A coil without loss puts the gain peak on the tank frequency
LOSSLESS = model.Surroundings(coil_q=1e12, route_ohm=0.0)


def capacitor_for(frequency, resistance=COIL_OHM):
    """Core capacitance that tunes the load to the frequency.

    Im(1/(R + jwL))/2 + w (C + SIDE_F/2) = 0 gives 2C + SIDE_F = L / (R^2 + w^2 L^2).
    """
    omega = 2 * np.pi * frequency
    return (COIL_H / (resistance ** 2 + (omega * COIL_H) ** 2) - SIDE_F) / 2


def tuned_table(centre_code, step_hz=30e6, gm=0.02, resistance=0.0):
    """Unilateral core whose code centre_code tunes to 2.4425 GHz."""
    capacitance = [capacitor_for(2.4425e9 + (centre_code - code) * step_hz, resistance)
                   for code in range(CODES)]
    return table_of(lambda code, f: 0.01 + 0 * f,
                    lambda code, f: 0 * f,
                    lambda code, f: gm + 0 * f,
                    lambda code, f: 1e-3 + 2j * np.pi * f * capacitance[code])


# ------------------------------------------------------------------------------
# Surroundings
# ------------------------------------------------------------------------------

def test_load_per_side_and_across():
    assert model.DATASHEET.coil_ohm == pytest.approx(6.1387, abs=1e-4)
    assert model.DATASHEET.load_ohm(2.44e9) == pytest.approx(445.46, abs=0.01)
    side = model.DATASHEET.side_admittance(2.44e9)
    assert model.DATASHEET.output_admittance(2.44e9) == pytest.approx(side / 2)
    source = model.DATASHEET.source_impedance(2.44e9)
    assert source.real == pytest.approx(100.0)
    assert source.imag == pytest.approx(-2 / (2 * np.pi * 2.44e9 * 100e-12))


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def test_parallel_rlc_frequency_and_q():
    resistance, inductance, capacitance = 500.0, 2e-9, 2.1e-12
    centre = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    quality = resistance * np.sqrt(capacitance / inductance)
    table = table_of(lambda code, f: 0.02 + 0 * f,
                     lambda code, f: 0 * f,
                     lambda code, f: 0.04 + 0 * f,
                     lambda code, f: (1 / resistance + 2j * np.pi * f * capacitance
                                      + 1 / (2j * np.pi * f * inductance)))
    assert abs(model.tank_frequency(table, 3, Open()) - centre) < 0.1e6
    assert model.tank_q(table, 3, Open()) == pytest.approx(quality, rel=0.01)
    assert abs(model.gain_peak(table, 3, Open()) - centre) < 0.1e6


def test_tank_with_datasheet_load():
    capacitance = 0.6e-12
    omega = np.sqrt((COIL_H / (2 * capacitance + SIDE_F) - COIL_OHM ** 2) / COIL_H ** 2)
    table = table_of(lambda code, f: 0.02 + 0 * f,
                     lambda code, f: 0 * f,
                     lambda code, f: 0.04 + 0 * f,
                     lambda code, f: 1e-3 + 2j * np.pi * f * capacitance)
    assert abs(model.tank_frequency(table, 0) - omega / (2 * np.pi)) < 0.1e6


def test_no_resonance_fails():
    table = table_of(lambda code, f: 0.02 + 0 * f,
                     lambda code, f: 0 * f,
                     lambda code, f: 0.04 + 0 * f,
                     lambda code, f: 1e-3 + 2j * np.pi * f * 0.6e-12 * (1 + (code == 5) * 9))
    assert 2.1e9 < model.tank_frequency(table, 4) < 2.2e9
    with pytest.raises(model.ModelError, match="code 5"):
        model.tank_frequencies(table)


def test_bank_perturbation():
    table = tuned_table(centre_code=6, resistance=COIL_OHM)
    step = 5e-15
    moved = model.perturb_bank(table, 3, step)
    assert np.array_equal(moved.y[:8], table.y[:8])
    assert np.array_equal(moved.y[8:, :, :, :1], table.y[8:, :, :, :1])
    expected = 2j * np.pi * GRID * step
    assert np.allclose(moved.y[11, :, 1, 1] - table.y[11, :, 1, 1], expected, rtol=1e-12)

    capacitance = capacitor_for(2.4425e9 - 2 * 30e6) + step
    omega = np.sqrt((COIL_H / (2 * capacitance + SIDE_F) - COIL_OHM ** 2) / COIL_H ** 2)
    assert abs(model.tank_frequency(moved, 8) - omega / (2 * np.pi)) < 0.1e6


# ------------------------------------------------------------------------------
# Closure
# ------------------------------------------------------------------------------

def test_unilateral_gain_is_exact():
    gm, conductance, capacitance = 0.03, 1.5e-3, 0.8e-12
    table = table_of(lambda code, f: 0.02 + 2j * np.pi * f * 0.4e-12,
                     lambda code, f: 0 * f,
                     lambda code, f: gm + 0 * f,
                     lambda code, f: conductance + 2j * np.pi * f * capacitance)
    load = model.DATASHEET.output_admittance(GRID)
    y22 = conductance + 2j * np.pi * GRID * capacitance
    y = table.at(9, GRID)
    assert np.allclose(model.voltage_gain(y, load), -gm / (y22 + load), rtol=1e-12, atol=0)
    assert np.array_equal(model.input_admittance(y, load), y[:, 0, 0])


def test_table_round_trip(tmp_path):
    table = tuned_table(centre_code=4)
    model.write_table(tmp_path / model.TABLE_NAME, table)
    again = model.load_table(tmp_path / model.TABLE_NAME)
    assert np.allclose(again.y, table.y, rtol=1e-11, atol=0)
    assert np.allclose(again.frequency, table.frequency, rtol=1e-12, atol=0)


def test_port_order_is_pinned():
    frequency = np.linspace(2.30e9, 2.60e9, 7)
    load = model.DATASHEET.output_admittance(frequency)
    y22 = 1e-3 + 2j * np.pi * frequency * (0.3e-12 + 10 * 10e-15)
    expected = -0.04 / (y22 + load)

    right = model.load_table(CASES / "model_table.txt").at(10, frequency)
    assert np.allclose(model.voltage_gain(right, load), expected, rtol=1e-10, atol=0)

    swapped = model.load_table(CASES / "model_swapped.txt").at(10, frequency)
    gain = model.voltage_gain(swapped, load)
    assert np.all(np.abs(gain) < 0.1 * np.abs(expected))


@pytest.mark.parametrize("name, message", [
    ("model_missing_code.txt", r"code\(s\) \[7\]"),
    ("model_short_row.txt", "9 fields"),
    ("model_nan.txt", "not finite"),
    ("model_garbled.txt", "not a row of numbers"),
    ("model_absent.txt", "no such file"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_table(CASES / name)


def test_table_off_band_fails(tmp_path):
    table = tuned_table(centre_code=4)
    low = model.Table(np.linspace(1.8e9, 2.4e9, 25), table.y[:, :25])
    model.write_table(tmp_path / "low.txt", low)
    with pytest.raises(model.ModelError, match="band"):
        model.load_table(tmp_path / "low.txt")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("centre_code", [3, 11])
def test_trim_pick_on_tuned_table(centre_code):
    table = tuned_table(centre_code)
    assert abs(model.tank_frequency(table, centre_code, LOSSLESS) - 2.4425e9) < 0.1e6
    chosen, gain = model.trimmed_gain_db(table, LOSSLESS)
    assert chosen.code == centre_code
    assert gain == pytest.approx(model.gain_db(table, centre_code, 2.44e9, LOSSLESS))


def test_noisy_trim_pick():
    table = tuned_table(centre_code=7)
    quiet = model.noisy_trim_pick(table, np.random.default_rng(1), noise_db=0.0,
                                  surroundings=LOSSLESS)
    assert quiet.code == 7
    first = model.noisy_trim_pick(table, np.random.default_rng(5), surroundings=LOSSLESS)
    second = model.noisy_trim_pick(table, np.random.default_rng(5), surroundings=LOSSLESS)
    assert first == second and first.code == 7
    loud = {model.noisy_trim_pick(table, np.random.default_rng(seed), noise_db=10.0,
                                  surroundings=LOSSLESS).code
            for seed in range(1, 11)}
    assert loud != {7}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_formula():
    assert model.noise_factor(1.2, 2.0, 0.1, 400.0) == pytest.approx(2.2)
    assert model.noise_factor(1.2, 2.0, 0.1, 400.0, source_ohm=25.0) == pytest.approx(1.95)
    gamma, sink_term = model.noise_fit(3e-18, 1e-18, 1e-17, 2.0)
    assert gamma == pytest.approx(0.6)
    assert sink_term == pytest.approx(0.1)
    with pytest.raises(model.ModelError):
        model.noise_fit(3e-18, 1e-18, 0.0, 2.0)


def test_noise_devices():
    pair, sinks = modelbench.noise_devices((CASES / "model_core.spice").read_text())
    assert [name for name, _ in pair] == ["X0", "X1"]
    assert [name for name, _ in sinks] == ["X2", "X3"]
    assert (modelbench.noise_vector(*pair[0])
            == "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8")


def test_noise_devices_without_pair_fail():
    text = (CASES / "model_core.spice").read_text().replace(" gp ", " gq ").replace(" gn ", " gq ")
    with pytest.raises(modelbench.BenchError, match="0 pair"):
        modelbench.noise_devices(text)


# ------------------------------------------------------------------------------
# Bench measurements
# ------------------------------------------------------------------------------

def test_peak_frequency():
    frequency = np.linspace(1.8e9, 2.9e9, 2201)
    for centre in (2.27184e9, 2.30031e9):
        level = -10 * np.log10(1 + ((frequency - centre) / 200e6) ** 2)
        assert abs(modelbench.peak_frequency(frequency, level) - centre) < 0.01e6


def test_peak_frequency_fails():
    frequency = np.linspace(1.8e9, 2.9e9, 2201)
    level = -10 * np.log10(1 + ((frequency - 3.0e9) / 200e6) ** 2)
    with pytest.raises(modelbench.BenchError, match="end of the sweep"):
        modelbench.peak_frequency(frequency, level)
    level = -10 * np.log10(1 + ((frequency - 2.3e9) / 200e6) ** 2)
    level[700] = np.nan
    with pytest.raises(modelbench.BenchError, match="finite"):
        modelbench.peak_frequency(frequency, level)


def test_missing_result_fails(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        modelbench.read_two_port(tmp_path)


def test_bench_without_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert modelbench.main() == 1
    assert "no such file" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert modelbench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
