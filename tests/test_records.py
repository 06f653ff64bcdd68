# ==============================================================================
# test_records.py  Long model records over supply, temperature and mismatch
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from ophrys import model, records
from ophrys.trim import CODES

CASES = Path(__file__).parent / "cases"

HEADER_CORNER = """* run at ss_hot, 1.62 V, 85 C
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.62
"""

HEADER_SWEPT = """* tt temp=-40.0 vdd=1.98
.include /kit/combined/continuous/parameters_fet_tt.spice
.include /kit/combined/rescap/res_typical__cap_typical.spice
.temp -40.0
.param vdd=1.98
"""


def run_folder(root, name, header):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    shutil.copy(CASES / "model_table.txt", folder / model.TABLE_NAME)
    return folder


class Fixed:
    """A generator that returns one value for every draw."""

    def __init__(self, value):
        self.value = value

    def normal(self, mean, sigma, shape):
        return np.full(shape, self.value)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_read_point(tmp_path):
    point = records.read_point(run_folder(tmp_path, "a", HEADER_CORNER))
    assert (point.corner, point.process, point.passives) == ("ss_hot", "ss", "high")
    assert (point.vdd, point.temp) == (1.62, 85.0)
    point = records.read_point(run_folder(tmp_path, "b", HEADER_SWEPT))
    assert (point.corner, point.process, point.passives) == ("tt", "tt", "tt")
    assert (point.vdd, point.temp) == (1.98, -40.0)


@pytest.mark.parametrize("drop", [".temp", ".param vdd", "parameters_fet", "rescap"])
def test_header_without_a_setting_fails(tmp_path, drop):
    header = "\n".join(line for line in HEADER_CORNER.splitlines() if drop not in line)
    with pytest.raises(records.RecordError, match="not found"):
        records.read_point(run_folder(tmp_path, "a", header))


def test_empty_run_fails(tmp_path, capsys):
    assert records.main(["operating", str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    run_folder(tmp_path, "a", HEADER_CORNER)
    assert records.main(["operating", str(tmp_path), "--expect", "2"]) == 1
    assert "1 run folders, expected 2" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Bank mismatch
# ------------------------------------------------------------------------------

def test_unit_sigma():
    # 10.76 um2 at 2 fF/um2 is 21.52 fF, and 4.7e-3 / 3.28 of it is 30.8 aF
    assert records.unit_sigma_farads("tt") == pytest.approx(30.83e-18, rel=1e-3)
    assert records.unit_sigma_farads("high") > records.unit_sigma_farads("low")


def test_mismatch_adds_quarter_of_both_sides():
    table = model.load_table(CASES / "model_table.txt")
    step = 1e-15
    drawn = records.mismatched(table, Fixed(step), sigma=1.0)
    omega = 2 * np.pi * table.frequency
    for code in range(CODES):
        units = records.FIXED_UNITS + sum(2 ** bit for bit in range(4) if code >> bit & 1)
        added = (drawn.y[code, :, 1, 1] - table.y[code, :, 1, 1]) / (1j * omega)
        assert np.allclose(added.real, 2 * units * step / 4, rtol=1e-9)
    assert np.array_equal(drawn.y[:, :, 0, :], table.y[:, :, 0, :])


def test_mismatch_record_is_seeded(tmp_path):
    point = records.read_point(run_folder(tmp_path, "a", HEADER_CORNER))
    first = records.mismatch_record(point, draws=20, seed=5)
    assert first == records.mismatch_record(point, draws=20, seed=5)
    assert first["error_0"] + first["error_1"] + first["error_more"] == 20


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_rst_table():
    text = records.rst_table(("A", "Bee"), [(1, "x"), ("long", 2)])
    assert text.splitlines() == ["====  ===", "A     Bee", "====  ===",
                                 "1     x", "long  2", "====  ==="]
