# ==============================================================================
# test_baseband.py  Known answers for the receiver and mixer figures
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ophrys import baseband, post

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write_table(name, header, columns):
    path = CASES / name
    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(arguments, capsys):
    assert baseband.main(arguments) == 0
    printed = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in printed)}


def refused(arguments, capsys, fragment):
    assert baseband.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert fragment in captured.err


def time_grid(stop, step=0.5e-9, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.8, 1.2, int(1.2 * stop / step)))))
    time = time[time <= stop]
    time[-1] = stop
    return time


def tone(frequency, time):
    return np.exp(2j * np.pi * frequency * time)


def decibels(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------

def test_phasors_phase_and_sign():
    time = time_grid(400e-9)
    real = 0.3 * np.cos(2 * np.pi * 10e6 * time + 0.4)
    phasor = post.phasors(time, real, (10e6,), 100e-9, 300e-9)[0]
    assert phasor == pytest.approx(0.15 * np.exp(0.4j), abs=1e-6)

    rotating = 0.2 * np.exp(0.1j) * tone(-5e6, time) + 0.05 * tone(5e6, time)
    phasor = post.phasors(time, rotating, (-5e6, 5e6), 100e-9, 300e-9)
    assert phasor == pytest.approx(np.array((0.2 * np.exp(0.1j), 0.05)), abs=1e-6)

    with pytest.raises(post.PostError, match="complex signal"):
        post.phasors(time, real, (-10e6,), 100e-9, 300e-9)


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

# The carrier is scaled down to keep the records small, and the IF plan is
# kept: tones at 7.5 and 12.5 MHz, products at 2.5 and 17.5 MHz.
LO, F1, F2 = 100e6, 107.5e6, 112.5e6
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1
PIN_DBM = -25.0
VIN = math.sqrt(2 * 100 * 1e-3 * 10 ** (PIN_DBM / 10))
WANTED = 0.5
PRODUCT = 1e-3
LNA_DB = 19.0
LEAK = 0.01
CURRENT = 2e-3


def receiver_record(name, wanted=(WANTED, WANTED), images=(0.0, 0.0),
                    products=(PRODUCT, PRODUCT), swap=False):
    """Receiver record with the baseband given as components of I + jQ.

    Before 100 ns the supply draws a spike and the output rings, so a
    window taken from the wrong edge reads different figures.
    """
    time = time_grid(500e-9)
    vin = VIN * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    bins = (LO - F1, LO - F2, F1 - LO, F2 - LO, LO - LOW, LO - HIGH)
    z = sum(amplitude * tone(frequency, time)
            for frequency, amplitude in zip(bins, (*wanted, *images, *products)))
    early = time < 100e-9
    z = z + np.where(early, 0.2 * tone(LO - F1, time) * np.exp(-time / 20e-9), 0)
    ilo = CURRENT + 1e-3 * np.sin(2 * np.pi * LO * time) + np.where(early, 10e-3, 0)

    columns = (time, vin, 10 ** (LNA_DB / 20) * vin, z.real, -z.imag if swap else z.imag,
               LEAK * np.cos(2 * np.pi * LO * time), ilo)
    return write_table(name, baseband.RECEIVER_COLUMNS, columns)


def receiver_arguments(path, lo=LO, start=100e-9, stop=500e-9, extra=()):
    return ["receiver", str(path), f"--lo={lo}", f"--f1={F1}", f"--f2={F2}",
            f"--pin-dbm={PIN_DBM}", f"--start={start}", f"--stop={stop}",
            "--vdd=1.8", "--reference-db=19.3", *extra]


def test_receiver_quadrature_order(capsys):
    path = receiver_record("baseband_receiver.txt")
    result = figures(receiver_arguments(path), capsys)
    assert result["image_db"] > 60

    swapped = receiver_record("baseband_swapped.txt", swap=True)
    result = figures(receiver_arguments(swapped), capsys)
    assert result["image_db"] < -60


def test_receiver_known_figures(capsys):
    path = receiver_record("baseband_receiver.txt")
    result = figures(receiver_arguments(path), capsys)
    for name in ("gain_i_db", "gain_q_db", "gain_i_if1_db", "gain_q_if2_db"):
        assert result[name] == pytest.approx(decibels(WANTED / VIN), abs=0.01)
    assert result["lna_gain_db"] == pytest.approx(LNA_DB, abs=0.01)
    assert result["lna_delta_db"] == pytest.approx(LNA_DB - 19.3, abs=0.01)
    assert result["leak_dbm"] == pytest.approx(10 * math.log10(LEAK**2 / 200 / 1e-3), abs=0.01)
    assert result["lo_power_mw"] == pytest.approx(1.8 * CURRENT * 1e3, rel=1e-3)

    result = figures(receiver_arguments(path, extra=["--source-ohm=50"]), capsys)
    assert result["leak_dbm"] == pytest.approx(-30.0, abs=0.01)


@pytest.mark.parametrize("wanted", [(0.45, 0.5), (0.5, 0.45)])
def test_receiver_lower_gain(capsys, wanted):
    path = receiver_record("baseband_gain.txt", wanted=wanted)
    result = figures(receiver_arguments(path), capsys)
    expected = [decibels(amplitude / VIN) for amplitude in wanted]
    assert result["gain_i_if1_db"] == pytest.approx(expected[0], abs=0.01)
    assert result["gain_i_if2_db"] == pytest.approx(expected[1], abs=0.01)
    assert result["gain_i_db"] == pytest.approx(min(expected), abs=0.01)
    assert result["gain_q_db"] == pytest.approx(min(expected), abs=0.01)


@pytest.mark.parametrize("images", [(0.3, 0.03), (0.03, 0.3)])
def test_receiver_lower_image(capsys, images):
    # 10 and 30 dB below the wanted tones at 0.95 V
    path = receiver_record("baseband_image.txt", wanted=(0.95, 0.95), images=images)
    result = figures(receiver_arguments(path), capsys)
    expected = [decibels(0.95 / image) for image in images]
    assert result["image_if1_db"] == pytest.approx(expected[0], abs=0.01)
    assert result["image_if2_db"] == pytest.approx(expected[1], abs=0.01)
    assert result["image_db"] == pytest.approx(min(expected), abs=0.01)


def one_pole(frequency, pole=10e6, flat=30.0):
    return flat / math.sqrt(1 + (frequency / pole) ** 2)


@pytest.mark.parametrize("referred", [(5e-4, 2.5e-4), (2.5e-4, 5e-4)])
def test_receiver_iip3_one_pole(capsys, referred):
    # the pole puts 5.8 dB between the two products' gains, and the products
    # sit near 40 dB below the tones as at an IIP3 of -5 dBm
    wanted = (one_pole(F1 - LO) * VIN, one_pole(F2 - LO) * VIN)
    products = (one_pole(LO - LOW) * referred[0], one_pole(HIGH - LO) * referred[1])
    path = receiver_record("baseband_iip3.txt", wanted=wanted, products=products)
    result = figures(receiver_arguments(path), capsys)
    expected = [PIN_DBM + (decibels(VIN) - decibels(level)) / 2 for level in referred]
    assert result["iip3_low_dbm"] == pytest.approx(expected[0], abs=0.05)
    assert result["iip3_high_dbm"] == pytest.approx(expected[1], abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(min(expected), abs=0.05)


def test_receiver_rising_gain(capsys):
    # 1 at 7.5 MHz and 3 at 12.5 MHz extrapolate to a negative 1/G^2 at 17.5 MHz
    path = receiver_record("baseband_rising.txt", wanted=(VIN, 3 * VIN))
    refused(receiver_arguments(path), capsys, "one-pole fit")


# ------------------------------------------------------------------------------
# Mixer bench
# ------------------------------------------------------------------------------

OFFSETS = (2.5e6, 5e6, 7.5e6, 12.5e6, 17.5e6, 30e6)
LABELS = ("2p5", "5", "7p5", "12p5", "17p5", "30")
DRIVE = 0.01
CONVERSION = 3.0
R_SIDE = 400.0


def mixer_record(name, capacitance=3.5e-12, images=(0.0, 0.0), power_down=0.01, swap=False):
    """Mixer bench record: one tone per offset, then power-down after 475 ns."""
    time = time_grid(950e-9)
    carriers = [tone(LO + offset, time) for offset in OFFSETS]
    vrf = DRIVE * sum(carriers)

    # the current into rfp sees the differential impedance, twice that of one side
    irf = sum(DRIVE * (1 / R_SIDE + 2j * np.pi * (LO + offset) * capacitance) / 2 * carrier
              for offset, carrier in zip(OFFSETS, carriers))

    z = sum(CONVERSION * DRIVE * tone(-offset, time) for offset in OFFSETS)
    z = z + sum(image * tone(offset, time) for offset, image in zip((7.5e6, 12.5e6), images))
    z = np.where(time < 475e-9, z, power_down * z)

    columns = (time, vrf.real, irf.real, z.real, -z.imag if swap else z.imag)
    return write_table(name, baseband.MIXER_COLUMNS, columns)


def mixer_arguments(path, power_down=True):
    arguments = ["mixer", str(path), f"--lo={LO}", "--offsets=" + ",".join(map(str, OFFSETS)),
                 "--image-offsets=7.5e6,12.5e6", "--start=50e-9", "--stop=450e-9"]
    if power_down:
        arguments += ["--pd-start=500e-9", "--pd-stop=900e-9"]
    return arguments


def test_mixer_quadrature_order(capsys):
    path = mixer_record("baseband_mixer.txt")
    result = figures(mixer_arguments(path), capsys)
    assert result["image_db"] > 60
    path = mixer_record("baseband_mixer_swapped.txt", swap=True)
    result = figures(mixer_arguments(path), capsys)
    assert result["image_db"] < -60


@pytest.mark.parametrize("capacitance", [3.5e-12, -1e-12])
def test_mixer_input_impedance(capsys, capacitance):
    path = mixer_record("baseband_mixer_zin.txt", capacitance=capacitance)
    result = figures(mixer_arguments(path), capsys)
    for label in LABELS:
        assert result[f"zin_r_{label}mhz_ohm"] == pytest.approx(R_SIDE, rel=1e-3)
        assert result[f"zin_c_{label}mhz_ff"] == pytest.approx(capacitance * 1e15, rel=1e-3)


def test_mixer_conversion_and_power_down(capsys):
    path = mixer_record("baseband_mixer.txt")
    result = figures(mixer_arguments(path), capsys)
    assert result["conv_gain_db"] == pytest.approx(decibels(CONVERSION), abs=0.01)
    assert result["conv_gain_pd_db"] == pytest.approx(decibels(CONVERSION) - 40, abs=0.01)
    assert result["pd_drop_db"] == pytest.approx(40.0, abs=0.01)

    result = figures(mixer_arguments(path, power_down=False), capsys)
    assert "pd_drop_db" not in result
    refused(mixer_arguments(path, power_down=False) + ["--pd-start=500e-9"], capsys, "together")

    silent = mixer_record("baseband_mixer_silent.txt", power_down=0.0)
    refused(mixer_arguments(silent), capsys, "conv_gain_pd_db: a bin is exactly zero")


@pytest.mark.parametrize("images", [(3e-3, 3e-4), (3e-4, 3e-3)])
def test_mixer_lower_image(capsys, images):
    path = mixer_record("baseband_mixer_image.txt", images=images)
    result = figures(mixer_arguments(path), capsys)
    expected = [decibels(CONVERSION * DRIVE / image) for image in images]
    assert result["image_7p5mhz_db"] == pytest.approx(expected[0], abs=0.01)
    assert result["image_12p5mhz_db"] == pytest.approx(expected[1], abs=0.01)
    assert result["image_db"] == pytest.approx(min(expected), abs=0.01)


# ------------------------------------------------------------------------------
# Bad files, both commands
# ------------------------------------------------------------------------------

COMMANDS = {
    "receiver": (receiver_record, receiver_arguments),
    "mixer": (mixer_record, mixer_arguments),
}


def rewritten(path, name, change):
    lines = path.read_text().splitlines()
    lines = change(lines)
    bad = CASES / name
    bad.write_text("\n".join(lines) + "\n")
    return bad


@pytest.mark.parametrize("kind", sorted(COMMANDS))
def test_bad_files(capsys, kind):
    record, arguments = COMMANDS[kind]
    path = record(f"baseband_{kind}.txt")
    refused(arguments(CASES / "absent.txt"), capsys, "no such file")

    def garble(lines):
        lines[300] = lines[300].replace("e", "x", 1)
        return lines

    def drop_column(lines):
        return [" ".join(line.split()[:-1]) for line in lines]

    def add_column(lines):
        return [line + " 0" for line in lines]

    def not_finite(lines):
        fields = lines[300].split()
        lines[300] = " ".join(fields[:-1] + ["nan"])
        return lines

    def backwards(lines):
        return lines[:300] + [lines[302], lines[301]] + lines[303:]

    for change, fragment in ((garble, "not a row of numbers"),
                             (drop_column, "missing column(s)"),
                             (add_column, "columns, expected"),
                             (not_finite, "is not finite"),
                             (backwards, "runs backwards")):
        refused(arguments(rewritten(path, f"baseband_bad_{kind}.txt", change)), capsys, fragment)


@pytest.mark.parametrize("kind", sorted(COMMANDS))
def test_window_and_coherence(capsys, kind):
    record, arguments = COMMANDS[kind]
    path = record(f"baseband_{kind}.txt")
    refused(arguments(path) + ["--stop=2e-6"], capsys, "outside the record")
    refused(arguments(path) + ["--stop=449e-9"], capsys, "whole number of periods")
    refused(arguments(path) + ["--lo=100.1e6"], capsys, "whole number of periods")


def test_module_entry():
    path = receiver_record("baseband_receiver.txt")
    done = subprocess.run([sys.executable, "-m", "ophrys.baseband", *receiver_arguments(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0].startswith("gain_i_db = ")

    done = subprocess.run([sys.executable, "-m", "ophrys.baseband",
                           *receiver_arguments(CASES / "absent.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr
