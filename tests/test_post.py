# ==============================================================================
# test_post.py  Known answers for the bench figures
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ophrys import post

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
BOLTZMANN = 1.380649e-23


def write_table(name, header, rows):
    path = CASES / name
    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(arguments, capsys):
    assert post.main(arguments) == 0
    printed = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in printed)}


def refused(arguments, capsys, fragment):
    assert post.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert fragment in captured.err


# ------------------------------------------------------------------------------
# Two-tone IIP3
# ------------------------------------------------------------------------------

F1, F2 = 2.440e9, 2.445e9
PIN_DBM = -25.0
R_SOURCE = 100.0
A1 = 10.0
IIP3_DBM = -5.0


def tone_volts(dbm):
    # peak voltage across a matched input for the available power
    return math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


A3 = -4 / 3 * A1 / tone_volts(IIP3_DBM) ** 2


def two_tone_record(name, extra_low=0.0, extra_high=0.0, step=10e-12, seed=3):
    """Cubic amplifier output on a jittered time grid, 0 to 260 ns.

    Before 50 ns a decaying ring near the tones is added, so a window
    taken from the wrong edge reads a different spectrum.
    """
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(300e-9 / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 260e-9]
    time[-1] = 260e-9

    amplitude = tone_volts(PIN_DBM)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    y = A1 * x + A3 * x**3
    y += extra_low * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    y += extra_high * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    y += np.where(time < 50e-9, 0.5 * np.exp(-time / 5e-9) * np.sin(2 * np.pi * 2.44e9 * time), 0)
    return write_table(name, ("time", "v(out)"), np.column_stack((time, y)))


def iip3_arguments(path, start=50e-9, stop=250e-9):
    return ["iip3", str(path), "--f1", str(F1), "--f2", str(F2),
            f"--pin-dbm={PIN_DBM}", f"--start={start}", f"--stop={stop}"]


def test_iip3_cubic(capsys):
    path = two_tone_record("iip3_cubic.txt")
    result = figures(iip3_arguments(path), capsys)

    amplitude = tone_volts(PIN_DBM)
    fund = A1 * amplitude + 9 / 4 * A3 * amplitude**3
    im3 = 3 / 4 * abs(A3) * amplitude**3
    assert result["fund_dbv"] == pytest.approx(20 * math.log10(fund), abs=0.01)
    assert result["im3_dbv"] == pytest.approx(20 * math.log10(im3), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(PIN_DBM + 10 * math.log10(fund / im3), abs=0.01)
    assert result["iip3_worst_dbm"] == pytest.approx(result["iip3_dbm"], abs=0.01)

    # gain compression at -25 dBm pulls the extrapolation 0.13 dB low
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)

    early = figures(iip3_arguments(path, 0.0, 200e-9), capsys)
    assert abs(early["im3_dbv"] - result["im3_dbv"]) > 1.0


@pytest.mark.parametrize("side", ["low", "high"])
def test_iip3_worst_side(capsys, side):
    amplitude = tone_volts(PIN_DBM)
    im3 = 3 / 4 * abs(A3) * amplitude**3
    extra = {f"extra_{side}": -im3}
    path = two_tone_record(f"iip3_{side}.txt", **extra)
    result = figures(iip3_arguments(path), capsys)

    fund = A1 * amplitude + 9 / 4 * A3 * amplitude**3
    larger = 20 * math.log10(2 * im3)
    mean = (larger + 20 * math.log10(im3)) / 2
    assert result["im3_dbv"] == pytest.approx(mean, abs=0.01)
    assert result["iip3_worst_dbm"] == pytest.approx(
        PIN_DBM + (20 * math.log10(fund) - larger) / 2, abs=0.01)
    assert result["iip3_dbm"] - result["iip3_worst_dbm"] == pytest.approx(
        (larger - mean) / 2, abs=0.01)


def test_iip3_window_outside_record(capsys):
    path = two_tone_record("iip3_cubic.txt")
    refused(iip3_arguments(path, 70e-9, 270e-9), capsys, "outside the record")
    refused(iip3_arguments(path, -10e-9, 190e-9), capsys, "outside the record")


def test_iip3_partial_periods(capsys):
    path = two_tone_record("iip3_cubic.txt")
    refused(iip3_arguments(path, 50e-9, 249.9e-9), capsys, "whole number of periods")


def test_iip3_repeated_and_backward_time(capsys):
    path = two_tone_record("iip3_cubic.txt")
    reference = figures(iip3_arguments(path), capsys)
    lines = path.read_text().splitlines()

    repeated = CASES / "iip3_repeated.txt"
    repeated.write_text("\n".join(lines[:900] + [lines[899]] + lines[900:]) + "\n")
    assert figures(iip3_arguments(repeated), capsys) == reference

    backward = CASES / "iip3_backward.txt"
    backward.write_text("\n".join(lines[:900] + [lines[898]] + lines[900:]) + "\n")
    refused(iip3_arguments(backward), capsys, "runs backwards")


def test_iip3_edge_rounded_in_file(capsys):
    path = two_tone_record("iip3_cubic.txt")
    result = figures(iip3_arguments(path, 60e-9, 260e-9 + 1e-16), capsys)
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)


def test_iip3_too_few_points(capsys):
    path = two_tone_record("iip3_coarse.txt", step=100e-12)
    refused(iip3_arguments(path), capsys, "points in the window")


def test_iip3_non_finite(capsys):
    path = two_tone_record("iip3_cubic.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan"
    bad = CASES / "iip3_nan.txt"
    bad.write_text("\n".join(lines) + "\n")
    refused(iip3_arguments(bad), capsys, "v_out is not finite")


# ------------------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------------------

def s11_db(zin, z0):
    return 20 * math.log10(abs((zin - z0) / (zin + z0)))


def zin_file(name, frequencies, impedances):
    rows = [(f, z.real, z.imag) for f, z in zip(frequencies, impedances)]
    return write_table(name, ("frequency", "zin", "zin"), rows)


def test_s11_matched(capsys):
    path = zin_file("s11_matched.txt", (2.405e9, 2.44e9, 2.48e9), (100, 100, 100))
    result = figures(["s11", str(path), "--z0", "100"], capsys)
    assert result["s11_max_db"] == -math.inf
    assert result["s11_mid_db"] == -math.inf


def test_s11_known_values(capsys):
    frequencies = (2.405e9, 2.4425e9, 2.48e9)
    complex_zin = 100 + 100j
    expected_max = s11_db(complex_zin, 100)
    assert expected_max == pytest.approx(-6.9897, abs=1e-3)
    assert s11_db(50, 100) == pytest.approx(-9.5424, abs=1e-3)

    # worst row first, then last
    for impedances in ((complex_zin, 50, 100), (100, 50, complex_zin)):
        path = zin_file("s11_rows.txt", frequencies, impedances)
        result = figures(["s11", str(path), "--z0", "100"], capsys)
        assert result["s11_max_db"] == pytest.approx(expected_max, abs=1e-3)
        assert result["s11_mid_db"] == pytest.approx(-9.5424, abs=1e-3)


def test_s11_reference_impedance(capsys):
    path = zin_file("s11_z0.txt", (2.44e9,), (50,))
    result = figures(["s11", str(path), "--z0", "50"], capsys)
    assert result["s11_max_db"] == -math.inf
    path = zin_file("s11_z0.txt", (2.44e9,), (100 - 100j,))
    result = figures(["s11", str(path), "--z0", "50"], capsys)
    assert result["s11_max_db"] == pytest.approx(s11_db(100 - 100j, 50), abs=1e-3)


def test_s11_prefix(capsys):
    path = zin_file("s11_prefix.txt", (2.405e9, 2.44e9), (50, 100 + 100j))
    result = figures(["s11", str(path), "--prefix", "s11_lg"], capsys)
    assert set(result) == {"s11_lg_max_db", "s11_lg_mid_db"}
    assert result["s11_lg_max_db"] == pytest.approx(-6.9897, abs=1e-3)
    assert result["s11_lg_mid_db"] == pytest.approx(-6.9897, abs=1e-3)


def test_s11_missing_column(capsys):
    path = write_table("s11_short.txt", ("frequency", "zin"), [(2.44e9, 100.0)])
    refused(["s11", str(path)], capsys, "missing column(s) im_zin")


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_file(name, frequencies, densities):
    return write_table(name, ("frequency", "inoise_spectrum"),
                       np.column_stack((frequencies, densities)))


def density_for(factor, r_source=R_SOURCE, t0=290.0):
    return math.sqrt(factor * 4 * BOLTZMANN * t0 * r_source)


def pad_input_noise(r_source, t_source, t_pad):
    """EMF-referred noise of a source driving a matched 6 dB T pad.

    Solved by nodal analysis with each resistor's Norton noise current, at
    the open output because the load does not count in the pad's own NF.
    """
    k = 2.0
    series = r_source * (k - 1) / (k + 1)
    shunt = 2 * r_source * k / (k * k - 1)
    resistors = [  # node pairs (0 is ground), ohms, kelvin
        ((1, 0), r_source, t_source),
        ((1, 2), series, t_pad),
        ((2, 0), shunt, t_pad),
        ((2, 3), series, t_pad),
    ]
    matrix = np.zeros((3, 3))
    for (a, b), r, _ in resistors:
        for node in (a, b):
            if node:
                matrix[node - 1, node - 1] += 1 / r
        if a and b:
            matrix[a - 1, b - 1] -= 1 / r
            matrix[b - 1, a - 1] -= 1 / r
    # open output still needs a path, so a negligible conductance is placed
    matrix[2, 2] += 1e-12

    output = 0.0
    for (a, b), r, t in resistors:
        injection = np.zeros(3)
        if a:
            injection[a - 1] += 1
        if b:
            injection[b - 1] -= 1
        transfer = np.linalg.solve(matrix, injection)[2]
        output += 4 * BOLTZMANN * t / r * transfer**2

    source = np.zeros(3)
    source[0] = 1 / r_source
    gain = np.linalg.solve(matrix, source)[2]
    return math.sqrt(output) / gain


def test_nf_source_only(capsys):
    path = noise_file("nf_source.txt", [2.4e9, 2.5e9], [density_for(1.0)] * 2)
    result = figures(["nf", str(path), "--r-source", "100", "--t0", "290", "--at", "2.44e9"], capsys)
    assert result["nf_db"] == pytest.approx(0.0, abs=1e-4)


def test_nf_figure_name(capsys):
    path = noise_file("nf_named.txt", [2.4e9, 2.5e9], [density_for(2.0)] * 2)
    result = figures(["nf", str(path), "--figure", "nf_twoport_db"], capsys)
    assert list(result) == ["nf_twoport_db"]
    assert result["nf_twoport_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-4)


def test_nf_hot_pad(capsys):
    density = pad_input_noise(R_SOURCE, 290.0, 358.15)
    path = noise_file("nf_pad.txt", [2.4e9, 2.44e9, 2.5e9], [density] * 3)
    result = figures(["nf", str(path), "--r-source", "100", "--t0", "290", "--at", "2.44e9"], capsys)
    closed_form = 10 * math.log10(1 + 3 * 358.15 / 290)
    assert closed_form == pytest.approx(6.7, abs=0.05)
    assert result["nf_db"] == pytest.approx(closed_form, abs=1e-3)


def test_nf_interpolation(capsys):
    # noise power is linear in frequency between rows, either slope
    for factors in ((2.0, 4.0), (4.0, 2.0)):
        densities = [density_for(factor) for factor in factors]
        path = noise_file("nf_slope.txt", [2.40e9, 2.48e9], densities)
        result = figures(["nf", str(path), "--at", "2.44e9"], capsys)
        assert result["nf_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-4)


def test_nf_outside_file(capsys):
    path = noise_file("nf_band.txt", [2.40e9, 2.48e9], [density_for(2.0)] * 2)
    refused(["nf", str(path), "--at", "2.49e9"], capsys, "outside the file")
    refused(["nf", str(path), "--at", "2.39e9"], capsys, "outside the file")


def test_nf_single_row(capsys):
    path = noise_file("nf_single.txt", [2.44e9], [density_for(2.0)])
    refused(["nf", str(path), "--at", "2.44e9"], capsys, "at least 2 needed")


# ------------------------------------------------------------------------------
# Edwards-Sinsky stability
# ------------------------------------------------------------------------------

def y_from_s(s, z0):
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def y_file(name, frequencies, s_matrices, z0=100.0):
    rows = []
    for frequency, s in zip(frequencies, s_matrices):
        y = y_from_s(np.array(s, dtype=complex), z0)
        row = [frequency]
        for value in (y[0, 0], y[0, 1], y[1, 0], y[1, 1]):
            row += [value.real, value.imag]
        rows.append(row)
    return write_table(name, post.Y_COLUMNS, rows)


# With S12 = 0 the definition reduces to mu = 1 / |S22| and mu' = 1 / |S11|
# while both are below 1, and mu' = -1 / |S11| once |S22| exceeds 1.
ISOLATOR = [[0, 0.1], [2, 0]]             # mu = mu' = 1 / |S12 S21| = 5
UNILATERAL = [[0.5, 0], [3, 0.4j]]        # mu = 2.5, mu' = 2
UNILATERAL_SWAPPED = [[0.4j, 0], [3, 0.5]]
WEAK = [[0.6, 0], [3, 0.5]]               # mu = 2, mu' = 1 / 0.6
UNSTABLE = [[0.5, 0], [3, 1.25]]          # mu = 0.8, mu' = -2


def test_mu_isolator(capsys):
    path = y_file("mu_isolator.txt", [2.44e9], [ISOLATOR])
    result = figures(["mu", str(path), "--z0", "100"], capsys)
    assert result["mu_min"] == pytest.approx(5.0, abs=1e-4)


@pytest.mark.parametrize("s", [UNILATERAL, UNILATERAL_SWAPPED])
def test_mu_unilateral(capsys, s):
    path = y_file("mu_unilateral.txt", [2.44e9], [s])
    result = figures(["mu", str(path)], capsys)
    assert result["mu_min"] == pytest.approx(2.0, abs=1e-4)


def test_mu_worst_over_files(capsys):
    first = y_file("mu_first.txt", [2.405e9, 2.44e9], [ISOLATOR, UNILATERAL])
    second = y_file("mu_second.txt", [2.48e9], [WEAK])
    for order in ((first, second), (second, first)):
        result = figures(["mu"] + [str(path) for path in order], capsys)
        assert result["mu_min"] == pytest.approx(1 / 0.6, abs=1e-4)
        assert result["mu_min_at_ghz"] == pytest.approx(2.48, abs=1e-6)


def test_mu_unstable_row(capsys):
    for rows in ((UNSTABLE, ISOLATOR), (ISOLATOR, UNSTABLE)):
        path = y_file("mu_unstable.txt", [2.405e9, 2.48e9], rows)
        result = figures(["mu", str(path)], capsys)
        assert result["mu_min"] == pytest.approx(-2.0, abs=1e-4)
        expected = 2.405 if rows[0] is UNSTABLE else 2.48
        assert result["mu_min_at_ghz"] == pytest.approx(expected, abs=1e-6)


def test_mu_split_bands(capsys):
    low = y_file("mu_low.txt", [5e9, 10e9], [WEAK, UNILATERAL])
    high = y_file("mu_high.txt", [10e9, 20e9], [ISOLATOR, UNSTABLE])
    for order in ((low, high), (high, low)):
        result = figures(["mu"] + [str(path) for path in order] + ["--split", "10e9"], capsys)
        assert result["mu_min"] == pytest.approx(1 / 0.6, abs=1e-4)
        assert result["mu_min_at_ghz"] == pytest.approx(5.0, abs=1e-6)
        assert result["mu_wide_min"] == pytest.approx(-2.0, abs=1e-4)
        assert result["mu_wide_min_at_ghz"] == pytest.approx(20.0, abs=1e-6)

    # The point on the split counts in both bands
    edge = y_file("mu_edge.txt", [5e9, 10e9, 20e9], [ISOLATOR, WEAK, ISOLATOR])
    result = figures(["mu", str(edge), "--split", "10e9"], capsys)
    assert result["mu_min"] == pytest.approx(1 / 0.6, abs=1e-4)
    assert result["mu_wide_min"] == pytest.approx(1 / 0.6, abs=1e-4)


def test_mu_split_empty_band(capsys):
    path = y_file("mu_narrow.txt", [2.405e9, 2.48e9], [ISOLATOR, WEAK])
    refused(["mu", str(path), "--split", "10e9"], capsys, "no row between 10 and inf GHz")


def test_mu_reference_impedance(capsys):
    path = y_file("mu_z0.txt", [2.44e9], [UNILATERAL], z0=50.0)
    result = figures(["mu", str(path), "--z0", "50"], capsys)
    assert result["mu_min"] == pytest.approx(2.0, abs=1e-4)
    result = figures(["mu", str(path), "--z0", "100"], capsys)
    assert result["mu_min"] != pytest.approx(2.0, abs=1e-2)


# ------------------------------------------------------------------------------
# Bad files, every command
# ------------------------------------------------------------------------------

COMMANDS = {
    "iip3": iip3_arguments,
    "s11": lambda path: ["s11", str(path)],
    "nf": lambda path: ["nf", str(path)],
    "mu": lambda path: ["mu", str(path)],
    "settle": lambda path: ["settle", str(path), "--column", "supply",
                            "--event", "hg:1e9:2e9:3e9"],
}


# ------------------------------------------------------------------------------
# Settling after a mode change
# ------------------------------------------------------------------------------

TAU = 40e-9
EVENT = 0.5e-6
STEP = 2e-9


def settle_record(name, start, final, step=STEP, extra=None):
    time = np.arange(0.0, 1.6e-6, step)
    signal = np.where(time < EVENT, start,
                      final + (start - final) * np.exp(-(time - EVENT) / TAU))
    if extra is not None:
        signal = signal + extra(time)
    return write_table(name, ("time", "supply"), list(zip(time, signal)))


def settle_arguments(path, tolerance="0.02", final="1.3e-6:1.5e-6"):
    return ["settle", str(path), "--column", "supply", "--tolerance", tolerance,
            "--event", f"mode:{EVENT}:{final}"]


def test_settle_known_answer(capsys):
    # 1 mA falling to 0.2 mA starts 4 times the final value away, the rise 0.8 times
    for start, final, away in ((1e-3, 0.2e-3, 4.0), (0.2e-3, 1e-3, 0.8)):
        expected = TAU * math.log(away / 0.02) * 1e9
        path = settle_record("settle_exponential.txt", start, final)
        result = figures(settle_arguments(path), capsys)
        assert result["mode_settle_ns"] == pytest.approx(expected, abs=1.5 * STEP * 1e9)
    path = settle_record("settle_exponential.txt", 1e-3, 0.2e-3)
    expected = TAU * math.log(4.0 / 0.02) * 1e9

    # a tolerance twice as wide settles one tau ln 2 sooner
    result = figures(settle_arguments(path, tolerance="0.04"), capsys)
    assert result["mode_settle_ns"] == pytest.approx(expected - TAU * math.log(2) * 1e9,
                                                     abs=1.5 * STEP * 1e9)


def test_settle_two_events(capsys):
    path = settle_record("settle_exponential.txt", 1e-3, 0.2e-3)
    arguments = settle_arguments(path) + ["--event", "late:0.7e-6:1.3e-6:1.5e-6"]
    result = figures(arguments, capsys)
    assert result["late_settle_ns"] == pytest.approx(result["mode_settle_ns"] - 200,
                                                     abs=1.5 * STEP * 1e9)


def test_settle_refusals(capsys):
    never = settle_record("settle_never.txt", 1e-3, 0.2e-3,
                          extra=lambda time: 0.1e-3 * (time > 1.4e-6))
    refused(settle_arguments(never), capsys, "inside the final window")
    path = settle_record("settle_exponential.txt", 1e-3, 0.2e-3)
    refused(settle_arguments(path, final="1.3e-6:2.5e-6"), capsys, "do not fit the record")
    refused(settle_arguments(path, final="1.3e-6:1.3005e-6"), capsys, "fewer than two points")
    with pytest.raises(SystemExit):
        post.main(["settle", str(path), "--column", "supply", "--event", "mode:1e-6:x:2e-6"])
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("kind", sorted(COMMANDS))
def test_missing_file(capsys, kind):
    refused(COMMANDS[kind](CASES / "absent.txt"), capsys, "no such file")


@pytest.mark.parametrize("kind", sorted(COMMANDS))
def test_garbled_file(capsys, kind):
    path = CASES / "garbled.txt"
    path.write_text("frequency value\n2.4e9 1.0\n2.44e9 x1.0#\n2.48e9 1.0\n")
    refused(COMMANDS[kind](path), capsys, "not a row of numbers")


@pytest.mark.parametrize("kind", sorted(COMMANDS))
def test_ragged_file(capsys, kind):
    path = CASES / "ragged.txt"
    path.write_text("frequency value\n2.4e9 1.0 2.0\n2.44e9 1.0\n")
    refused(COMMANDS[kind](path), capsys, "rows differ in length")


def test_module_entry():
    path = zin_file("s11_entry.txt", (2.44e9,), (50,))
    done = subprocess.run([sys.executable, "-m", "ophrys.post", "s11", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["s11_max_db = -9.542425", "s11_mid_db = -9.542425"]

    done = subprocess.run([sys.executable, "-m", "ophrys.post", "nf", str(CASES / "absent.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr
