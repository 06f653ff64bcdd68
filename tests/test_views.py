# ==============================================================================
# test_views.py  Known answers for the Touchstone views
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ophrys import views

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
Z0 = 100.0

# From under the band to over it, with points on both edges
FREQUENCIES = np.array([0.05e9, 0.1e9, 0.5e9, 2.44e9, 7e9, 10e9, 12e9, 20e9])
KEPT = FREQUENCIES[1:6]

Y_HEADER = ["frequency", "y11_re", "y11_im", "y12_re", "y12_im",
            "y21_re", "y21_im", "y22_re", "y22_im"]
Z_HEADER = [name.replace("y", "z", 1) if name != "frequency" else name for name in Y_HEADER]


def write_twoport(path, header, matrices, frequencies=FREQUENCIES):
    """A file in the stability bench's form: a header, then one row a frequency."""
    lines = [" ".join(header)]
    for frequency, matrix in zip(frequencies, matrices):
        row = [frequency]
        for value in (matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]):
            row += [value.real, value.imag]
        lines.append(" ".join(f"{value:.15e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def read_s2p(path):
    """Frequencies, S matrices and comment lines of a Touchstone 1.0 .s2p, by hand.

    A two-port's row is f, S11, S21, S12, S22, each as re im.
    """
    comments, options, rows = [], None, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("!"):
            comments.append(line[1:].strip())
        elif line.startswith("#"):
            options = line[1:].split()
        elif line.strip():
            rows.append([float(field) for field in line.split()])
    assert [word.upper() for word in options] == ["HZ", "S", "RI", "R", "100.0"]
    data = np.array(rows)
    s = np.empty((len(data), 2, 2), dtype=complex)
    for column, (row, col) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, row, col] = data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column]
    return data[:, 0], s, comments


def convert(tmp_path, header, matrices, corner="tt", mode="hg", code=5):
    source = write_twoport(tmp_path / "y_case.txt", header, matrices)
    target = tmp_path / "case.s2p"
    assert views.main(["convert", str(source), str(target), "--corner", corner,
                       "--mode", mode, "--code", str(code)]) == 0
    return read_s2p(target)


def omega(frequencies=FREQUENCIES):
    return 2 * np.pi * frequencies


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# A matched pad of loss K = 2 in 100 Ohm: S11 = S22 = 0 and S21 = S12 = 1/2.
# The pi form as admittances, shunt arms Z0 (K + 1) / (K - 1) and series arm
# Z0 (K^2 - 1) / 2K; the tee form as impedances, series arms Z0 (K - 1) / (K + 1)
# and shunt arm 2 Z0 K / (K^2 - 1).
K = 2.0


def test_matched_pi_pad_from_y(tmp_path):
    shunt, series = Z0 * (K + 1) / (K - 1), Z0 * (K**2 - 1) / (2 * K)
    y = np.array([[1 / shunt + 1 / series, -1 / series],
                  [-1 / series, 1 / shunt + 1 / series]], dtype=complex)
    frequencies, s, _ = convert(tmp_path, Y_HEADER, [y] * len(FREQUENCIES))
    assert frequencies == pytest.approx(KEPT, rel=1e-12)
    expected = np.array([[0, 1 / K], [1 / K, 0]])
    assert np.allclose(s, expected, rtol=0, atol=1e-12)


def test_matched_tee_pad_from_z(tmp_path):
    series, shunt = Z0 * (K - 1) / (K + 1), 2 * Z0 * K / (K**2 - 1)
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)
    _, s, _ = convert(tmp_path, Z_HEADER, [z] * len(FREQUENCIES))
    assert np.allclose(s, [[0, 1 / K], [1 / K, 0]], rtol=0, atol=1e-12)


def test_unilateral_amplifier(tmp_path):
    # Y = [[ya, 0], [gm, yb]]: S11 = (1 - ya Z0) / (1 + ya Z0), the same for S22
    # with yb, S12 = 0 and S21 = -2 gm Z0 / ((1 + ya Z0) (1 + yb Z0)). Every
    # entry differs, so a swapped port, a sign or a factor of 2 shows.
    w = omega()
    ya = 1 / 50 + 1j * w * 1e-12
    yb = 1 / 400 + 1j * w * 0.2e-12
    gm = 0.04 * np.exp(-1j * w * 20e-12)
    matrices = [np.array([[a, 0], [g, b]]) for a, b, g in zip(ya, yb, gm)]
    frequencies, s, _ = convert(tmp_path, Y_HEADER, matrices)

    inside = slice(1, 6)
    ya, yb, gm = ya[inside], yb[inside], gm[inside]
    assert frequencies == pytest.approx(KEPT, rel=1e-12)
    assert np.allclose(s[:, 0, 0], (1 - ya * Z0) / (1 + ya * Z0), rtol=0, atol=1e-12)
    assert np.allclose(s[:, 1, 1], (1 - yb * Z0) / (1 + yb * Z0), rtol=0, atol=1e-12)
    assert np.allclose(s[:, 0, 1], 0, rtol=0, atol=1e-12)
    assert np.allclose(s[:, 1, 0], -2 * gm * Z0 / ((1 + ya * Z0) * (1 + yb * Z0)),
                       rtol=0, atol=1e-12)
    # at 0.1 GHz: S11 = (1 - 2) / (1 + 2), S22 = (1 - 1/4) / (1 + 1/4) near enough
    assert s[0, 0, 0].real == pytest.approx(-1 / 3, abs=1e-3)
    assert s[0, 1, 1].real == pytest.approx(0.6, abs=1e-3)


def test_series_element_from_y(tmp_path):
    # a series R L between the ports: S11 = Zs / (Zs + 2 Z0), S21 = 2 Z0 / (Zs + 2 Z0)
    zs = 30 + 1j * omega() * 2e-9
    matrices = [np.array([[1, -1], [-1, 1]]) / value for value in zs]
    _, s, _ = convert(tmp_path, Y_HEADER, matrices)
    zs = zs[1:6]
    assert np.allclose(s[:, 0, 0], zs / (zs + 2 * Z0), rtol=0, atol=1e-12)
    assert np.allclose(s[:, 1, 1], zs / (zs + 2 * Z0), rtol=0, atol=1e-12)
    assert np.allclose(s[:, 1, 0], 2 * Z0 / (zs + 2 * Z0), rtol=0, atol=1e-12)
    assert np.allclose(s[:, 0, 1], 2 * Z0 / (zs + 2 * Z0), rtol=0, atol=1e-12)


def test_shunt_element_from_z(tmp_path):
    # a shunt R C across both ports: S11 = -Z0 / (2 z + Z0), S21 = 2 z / (2 z + Z0)
    z = 1 / (1 / 200 + 1j * omega() * 0.5e-12)
    matrices = [np.full((2, 2), value) for value in z]
    _, s, _ = convert(tmp_path, Z_HEADER, matrices)
    z = z[1:6]
    assert np.allclose(s[:, 0, 0], -Z0 / (2 * z + Z0), rtol=0, atol=1e-12)
    assert np.allclose(s[:, 1, 0], 2 * z / (2 * z + Z0), rtol=0, atol=1e-12)
    # at 0.1 GHz nearly 200 Ohm: S11 = -1/5
    assert s[0, 0, 0].real == pytest.approx(-0.2, abs=1e-3)


def test_comment_lines(tmp_path):
    y = np.eye(2, dtype=complex) / Z0
    _, _, comments = convert(tmp_path, Y_HEADER, [y] * len(FREQUENCIES),
                             corner="ss_hot", mode="lg", code=7)
    first = comments[0]
    assert "corner ss_hot" in first and "low gain" in first and "tank code 7" in first
    assert any("extracted core" in line for line in comments)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(tmp_path, corners, code=3, leave_out=()):
    folder = tmp_path / "spec" / "stability"
    y = np.array([[1 / Z0, 0], [0.01, 1 / Z0]], dtype=complex)
    for corner in corners:
        run = folder / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: stability\nbest_code = {code:.10e}\n")
        for mode in ("hg", "lg"):
            if (corner, mode) not in leave_out:
                write_twoport(run / f"y_{mode}_trim.txt", Y_HEADER, [y] * len(FREQUENCIES))
    return folder


def test_runs_write_both_modes_at_each_corner(tmp_path):
    corners = ["tt", "ss_hot"]
    folder = run_folder(tmp_path, corners)
    out = tmp_path / "views"
    assert views.main(["runs", str(folder), str(out), "--corners", ",".join(corners)]) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == sorted(f"ophrys_tank_{mode}_{corner}.s2p"
                           for mode in ("hg", "lg") for corner in corners)
    _, s, comments = read_s2p(out / "ophrys_tank_lg_ss_hot.s2p")
    assert "tank code 3" in comments[0] and "low gain" in comments[0]
    assert np.allclose(s[:, 1, 0], -0.5, rtol=0, atol=1e-12)


def test_runs_missing_corner_file(tmp_path, capsys):
    folder = run_folder(tmp_path, ["tt", "ff_cold"], leave_out=[("ff_cold", "lg")])
    out = tmp_path / "views"
    assert views.main(["runs", str(folder), str(out), "--corners", "tt,ff_cold"]) != 0
    assert "ff_cold/y_lg_trim.txt: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_runs_missing_corner(tmp_path, capsys):
    folder = run_folder(tmp_path, ["tt"])
    assert views.main(["runs", str(folder), str(tmp_path / "views"),
                       "--corners", "tt,ss_cold"]) != 0
    assert "ss_cold" in capsys.readouterr().err


def test_runs_log_without_code(tmp_path, capsys):
    folder = run_folder(tmp_path, ["tt"])
    (folder / "tt" / "run.log").write_text("Circuit: stability\n")
    assert views.main(["runs", str(folder), str(tmp_path / "views"), "--corners", "tt"]) != 0
    assert "no best_code line" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def refused(arguments, capsys, fragment):
    assert views.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert fragment in captured.err


def one(source, target):
    return ["convert", str(source), str(target), "--corner", "tt", "--mode", "hg", "--code", "5"]


def test_missing_file(tmp_path, capsys):
    refused(one(tmp_path / "absent.txt", tmp_path / "x.s2p"), capsys, "no such file")
    assert not (tmp_path / "x.s2p").exists()
    with pytest.raises(views.ViewError):
        views.convert(tmp_path / "absent.txt", tmp_path / "x.s2p", "tt", "hg", 5)


def test_garbled_file(tmp_path, capsys):
    refused(one(CASES / "views_garbled.txt", tmp_path / "x.s2p"), capsys, "not a row of numbers")
    assert not (tmp_path / "x.s2p").exists()


def test_columns_out_of_order(tmp_path, capsys):
    header = Y_HEADER[:3] + Y_HEADER[5:7] + Y_HEADER[3:5] + Y_HEADER[7:]
    y = np.eye(2, dtype=complex) / Z0
    source = write_twoport(tmp_path / "y.txt", header, [y] * len(FREQUENCIES))
    refused(one(source, tmp_path / "x.s2p"), capsys, "is not frequency and")


def test_band_not_covered(tmp_path, capsys):
    y = np.eye(2, dtype=complex) / Z0
    source = write_twoport(tmp_path / "y.txt", Y_HEADER, [y] * 3,
                           frequencies=[0.1e9, 1e9, 5e9])
    refused(one(source, tmp_path / "x.s2p"), capsys, "does not cover")


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ophrys.views"]
                            + one(tmp_path / "absent.txt", tmp_path / "x.s2p"),
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
