# ==============================================================================
# test_noise_pad.py  Source temperature of the bench balun in ngspice
# ==============================================================================

import math
import subprocess
from pathlib import Path

import pytest

from ophrys import post

CASES = Path(__file__).parent / "cases"


def noise_figure(deck, table, folder, capsys):
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert post.main(["nf", str(folder / table)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "nf_db"
    return float(value)


def test_pad_at_85_celsius(tmp_path, capsys):
    # A matched 6 dB pad at 358.15 K behind a 290 K source: F = 1 + 3 T / T0
    expected = 10 * math.log10(1 + 3 * 358.15 / 290)
    assert noise_figure("noise_pad.sp", "noise_pad.txt", tmp_path, capsys) == pytest.approx(expected, abs=0.01)


def test_source_alone_at_minus_40_celsius(tmp_path, capsys):
    # With nothing but the source resistors, the noise figure is 0 dB at any circuit temperature
    assert noise_figure("noise_source.sp", "noise_source.txt", tmp_path, capsys) == pytest.approx(0, abs=0.01)


def test_noiseless_load(tmp_path, capsys):
    # noisy=0 silences the loads but not the source: 0 dB. With the loads
    # noisy at 358.15 K, F = 1 + T / T0.
    assert noise_figure("noise_quiet.sp", "noise_quiet.txt", tmp_path, capsys) == pytest.approx(0, abs=0.01)
    expected = 10 * math.log10(1 + 358.15 / 290)
    assert post.main(["nf", str(tmp_path / "noise_loud.txt")]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert float(value) == pytest.approx(expected, abs=0.01)
