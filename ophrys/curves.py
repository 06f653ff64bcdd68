# ==============================================================================
# curves.py  Datasheet plots from the data of a sign-off run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import scipy.constants
import skrf

from ophrys.post import PostError, load_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BAND_HZ = (2.405e9, 2.480e9)
SOURCE_OHM = 100.0
SOURCE_K = 290.0
FIGURE_SIZE = (5.2, 3.3)
DPI = 100


class CurveError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def blocks(path, names):
    """Split a wrdata file written with appendwrite into its blocks."""
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    found, rows = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == names[0]:
            if rows:
                found.append(np.array(rows))
            rows = []
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}: garbled line '{line}'") from None
    if rows:
        found.append(np.array(rows))
    if not found or any(block.shape[1] != len(names) for block in found):
        raise CurveError(f"{path}: expected blocks of columns {names}")
    return found


def table(path, names):
    try:
        return load_table(path, names)
    except PostError as error:
        raise CurveError(str(error)) from None


def run_file(run, bench, corner, name):
    path = Path(run) / bench / corner / name
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    return path


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_axes(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def gain_codes(run, out):
    figure, axes = new_axes("Frequency (GHz)", "Gain (dB)")
    shade_band(axes)
    path = run_file(run, "tune", "tt", "tune_gain.txt")
    curves = blocks(path, ("frequency", "gain_code", "gain"))
    if len(curves) != 16:
        raise CurveError(f"{path}: {len(curves)} codes, expected 16")
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves)))
    for code, (curve, colour) in enumerate(zip(curves, colours)):
        axes.plot(curve[:, 0] / 1e9, curve[:, 2], color=colour, linewidth=0.8,
                  label=str(code) if code in (0, 8, 15) else None)
    axes.set_xlim(1.8, 2.9)
    axes.set_ylim(0, 25)
    axes.legend(title="code", fontsize=7, title_fontsize=7)
    save(figure, out / "gain_codes.png")


def tuning(run, out):
    figure, axes = new_axes("Tank code", "Tank frequency (GHz)")
    for low_high in BAND_HZ:
        axes.axhline(low_high / 1e9, color="0.5", linewidth=0.6, linestyle="--")
    for corner in CORNERS:
        data = table(run_file(run, "tune", corner, "tune_freqs.txt"),
                     ("code_index", "tank_hz"))
        axes.plot(data["code_index"], data["tank_hz"] / 1e9, marker="o",
                  markersize=3, linewidth=0.8, label=corner)
    axes.legend(fontsize=7)
    save(figure, out / "tuning.png")


def noise_figure(run, out):
    figure, axes = new_axes("Frequency (GHz)", "Noise figure (dB)")
    shade_band(axes)
    source = 4 * scipy.constants.k * SOURCE_K * SOURCE_OHM
    for corner in CORNERS:
        data = table(run_file(run, "trimmed", corner, "noise_wide.txt"),
                     ("frequency", "inoise"))
        nf_db = 10 * np.log10(data["inoise"] ** 2 / source)
        axes.plot(data["frequency"] / 1e9, nf_db, linewidth=0.9, label=corner)
    axes.axhline(5.5, color="0.5", linewidth=0.6, linestyle="--")
    axes.legend(fontsize=7)
    save(figure, out / "noise_figure.png")


def match(run, out):
    figure, axes = new_axes("Frequency (GHz)", "S11 (dB)")
    shade_band(axes)
    for corner in CORNERS:
        data = table(run_file(run, "trimmed", corner, "wide.txt"),
                     ("frequency", "gain_wide", "zin_re", "zin_im"))
        zin = data["zin_re"] + 1j * data["zin_im"]
        s11 = skrf.network.z2s(zin.reshape(-1, 1, 1), z0=SOURCE_OHM)[:, 0, 0]
        axes.plot(data["frequency"] / 1e9, 20 * np.log10(np.abs(s11)),
                  linewidth=0.9, label=corner)
    axes.axhline(-9, color="0.5", linewidth=0.6, linestyle="--")
    axes.legend(fontsize=7)
    save(figure, out / "s11.png")


def two_tone(run, out, start=100e-9, stop=300e-9, step=4e-12):
    data = table(run_file(run, "iip3", "tt", "iip3.txt"), ("time", "vout"))
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, data["time"], data["vout"])

    # 200 ns holds whole periods of both tones, so no window is used
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    frequency = np.fft.rfftfreq(len(samples), step)
    shown = (frequency > 2.40e9) & (frequency < 2.48e9)
    level = 20 * np.log10(np.abs(spectrum[shown]) + 1e-12)

    figure, axes = new_axes("Frequency (GHz)", "Output (dBV)")
    axes.vlines(frequency[shown] / 1e9, level.min() - 10, level, linewidth=1.0)
    axes.set_ylim(level.min() - 10, level.max() + 5)
    save(figure, out / "two_tone.png")


def receiver_band(runs, out):
    """Receiver gain to I against the RF tone, one curve a corner.

    runs holds one folder a corner and shift (CORNER_shift_HZ), each with the
    figures that the receiver bench printed into command.log.
    """
    points = {}
    for folder in sorted(Path(runs).glob("*_shift_*")):
        corner, shift = folder.name.rsplit("_shift_", 1)
        log = folder / "command.log"
        if not log.is_file():
            raise CurveError(f"{log}: no such file")
        gains = [line.split("=")[1] for line in log.read_text().splitlines()
                 if line.startswith("gain_i_if1_db =")]
        try:
            point = (2.440e9 + float(shift), float(gains[-1]))
        except (IndexError, ValueError):
            raise CurveError(f"{log}: no gain_i_if1_db figure") from None
        points.setdefault(corner, []).append(point)

    figure, axes = new_axes("RF tone (GHz)", "Gain to I (dB)")
    shade_band(axes)
    for corner in CORNERS:
        if len(points.get(corner, [])) < 2:
            raise CurveError(f"{runs}: fewer than 2 shifts at {corner}")
        frequency, gain = np.array(sorted(points[corner])).T
        axes.plot(frequency / 1e9, gain, marker="o", markersize=3, label=corner)
    axes.axhline(14, color="0.4", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=8)
    save(figure, out / "receiver_band.png")


PLOTS = (gain_codes, tuning, noise_figure, match, two_tone)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="curves")
    parser.add_argument("run", help="the spec folder of a sign-off run")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--band", action="store_true",
                        help="run is the receiver folder of make rx-band; draw the band curve")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.band:
            receiver_band(Path(arguments.run), out)
            return 0
        for plot in PLOTS:
            plot(arguments.run, out)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
