# ==============================================================================
# burst.py  Tone burst amplitude from a transient record
# ==============================================================================

import math
from pathlib import Path

import numpy as np

POINTS_PER_PERIOD = 4
MAX_GAP_PERIODS = 0.25


class BurstError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path, names=("v(outp)", "v(outn)")):
    """Time and the named columns of an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so that
    one time column leads and the first line names every column.
    """
    path = Path(path)
    if not path.is_file():
        raise BurstError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BurstError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise BurstError(f"{path}: empty")

    header = lines[0].split()
    expected = ["time", *names]
    if header != expected:
        raise BurstError(f"{path}: columns {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise BurstError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BurstError(f"{path}:{number}: garbled line '{line.strip()}'") from None
    if len(rows) < 2:
        raise BurstError(f"{path}: {len(rows)} time points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BurstError(f"{path}: values are not all finite")
    time = table[:, 0]
    if not np.all(np.diff(time) > 0):
        raise BurstError(f"{path}: time does not rise at every point")
    return time, {name: table[:, index + 1] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def spacing_weights(time):
    """Trapezoid weights, half the span between each point's neighbours."""
    weights = np.empty_like(time)
    weights[1:-1] = (time[2:] - time[:-2]) / 2
    weights[0] = (time[1] - time[0]) / 2
    weights[-1] = (time[-1] - time[-2]) / 2
    return weights


def amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the tone at frequency over the window start..stop.

    A sine, a cosine and an offset are fitted by least squares to the
    points inside the window, each weighted by its share of the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise BurstError("time and value differ in shape")
    if not frequency > 0 or not stop > start:
        raise BurstError(f"bad window {start:g} to {stop:g} s at {frequency:g} Hz")
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise BurstError(f"window {start:g} to {stop:g} s lies outside the record")

    inside = (time >= start) & (time <= stop)
    points = time[inside]
    samples = value[inside]
    period = 1 / frequency
    needed = max(3, math.ceil(POINTS_PER_PERIOD * (stop - start) / period))
    if len(points) < needed:
        raise BurstError(f"{len(points)} points in window {start:g} to {stop:g} s, "
                         f"at least {needed} needed")
    gaps = np.diff(np.concatenate(([start], points, [stop])))
    if gaps.max() > MAX_GAP_PERIODS * period:
        raise BurstError(f"gap of {gaps.max():g} s in window {start:g} to {stop:g} s")
    if not np.all(np.isfinite(samples)):
        raise BurstError(f"values in window {start:g} to {stop:g} s are not all finite")

    # Phase is taken from the window centre to keep the basis well conditioned
    phase = 2 * np.pi * frequency * (points - (start + stop) / 2)
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    root = np.sqrt(spacing_weights(points))
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    if rank < 3:
        raise BurstError(f"fit in window {start:g} to {stop:g} s is singular")
    return float(np.hypot(solution[0], solution[1]))


def level_db(time, value, frequency, start, stop, reference):
    """Burst amplitude in dB relative to the reference amplitude."""
    found = amplitude(time, value, frequency, start, stop)
    if not found > 0:
        raise BurstError(f"no tone at {frequency:g} Hz in window {start:g} to {stop:g} s")
    return 20 * math.log10(found / reference)
