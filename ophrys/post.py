# ==============================================================================
# post.py  Figures from ngspice bench data files
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import scipy.constants
import scipy.fft
import scipy.interpolate
import skrf

MID_HZ = 2.44e9


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path}: cannot read ({error})") from None


def load_table(path, names, minimum_rows=1):
    """Read a wrdata file (one header line, then rows) into one array per name.

    The columns are taken by position, so the file must hold exactly
    len(names) columns.  A numeric first line is read as data.
    """
    lines = read_lines(path)

    rows = []
    header_seen = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or header_seen:
                raise PostError(f"{path}:{number}: not a row of numbers") from None
            header_seen = True

    if not rows:
        raise PostError(f"{path}: no data rows")
    widths = {len(row) for row in rows}
    if len(widths) > 1:
        raise PostError(f"{path}: rows differ in length {sorted(widths)}")
    width = widths.pop()
    if width < len(names):
        missing = ", ".join(names[width:])
        raise PostError(f"{path}: missing column(s) {missing}")
    if width > len(names):
        raise PostError(f"{path}: {width} columns, expected {len(names)} ({' '.join(names)})")
    if len(rows) < minimum_rows:
        raise PostError(f"{path}: {len(rows)} row(s), at least {minimum_rows} needed")

    data = np.array(rows, dtype=float)
    for index, name in enumerate(names):
        bad = ~np.isfinite(data[:, index])
        if bad.any():
            raise PostError(f"{path}: column {name} is not finite in {bad.sum()} row(s)")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_increasing(path, name, values):
    if np.any(np.diff(values) <= 0):
        raise PostError(f"{path}: column {name} is not strictly increasing")


# ------------------------------------------------------------------------------
# Two-tone IIP3
# ------------------------------------------------------------------------------

def distinct_times(path, table):
    """The table with repeated time points dropped, in time order."""
    if np.any(np.diff(table["time"]) < 0):
        raise PostError(f"{path}: column time runs backwards")

    # Steps under a femtosecond print as a repeated time, and only the first
    # row of each is kept.
    time, first = np.unique(table["time"], return_index=True)
    if len(time) < 2:
        raise PostError(f"{path}: fewer than 2 distinct times")
    return {name: values[first] for name, values in table.items()}


def phasors(time, signal, frequencies, start, stop):
    """Complex amplitudes c of c exp(j 2 pi f t) over [start, stop].

    A real cosine of amplitude A reads A/2 at +f.  Every frequency must
    complete a whole number of periods in the window, and a negative
    frequency needs a complex signal.
    """
    if not stop > start:
        raise PostError(f"window [{start:g}, {stop:g}] is empty")
    span = stop - start

    # wrdata rounds time to nine digits, so an edge on the final point may
    # miss it by a femtosecond
    slack = 1e-6 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise PostError(f"window [{start:g}, {stop:g}] s lies outside the record "
                        f"[{time[0]:g}, {time[-1]:g}] s")

    complex_signal = np.iscomplexobj(signal)
    bins = []
    for frequency in frequencies:
        if frequency < 0 and not complex_signal:
            raise PostError(f"{frequency:g} Hz is negative, which needs a complex signal")
        cycles = frequency * span
        if (frequency == 0 and not complex_signal) or abs(cycles - round(cycles)) > 1e-6:
            raise PostError(f"{frequency:g} Hz does not fit a whole number of periods "
                            f"in {span:g} s")
        bins.append(int(round(cycles)))

    # Nyquist for the third harmonics
    inside = np.count_nonzero((time >= start) & (time <= stop))
    needed = max(6 * max(abs(index) for index in bins), 2)
    if inside < needed:
        raise PostError(f"{inside} points in the window, at least {needed} needed")

    # uniform resampling
    first = max(np.searchsorted(time, start) - 2, 0)
    last = min(np.searchsorted(time, stop) + 2, len(time))
    spline = scipy.interpolate.CubicSpline(time[first:last], signal[first:last])
    count = 1 << math.ceil(math.log2(inside))
    grid = start + span * np.arange(count) / count
    if complex_signal:
        spectrum = scipy.fft.fft(spline(grid))
    else:
        spectrum = scipy.fft.rfft(spline(grid))

    # the grid starts at start, so each bin is turned back to time zero
    frequencies = np.array(frequencies, dtype=float)
    return spectrum[bins] / count * np.exp(-2j * np.pi * frequencies * start)


def tone_amplitudes(time, signal, frequencies, start, stop):
    """Peak amplitudes (V) at the given frequencies over [start, stop]."""
    return 2 * np.abs(phasors(time, signal, frequencies, start, stop))


def measure_iip3(path, f1, f2, pin_dbm, start, stop):
    table = load_table(path, ("time", "v_out"), minimum_rows=2)
    table = distinct_times(path, table)
    time, vout = table["time"], table["v_out"]

    low, high = 2 * f1 - f2, 2 * f2 - f1
    if f1 == f2 or low <= 0:
        raise PostError(f"tones {f1:g} and {f2:g} Hz give no usable IM3 products")
    amplitudes = tone_amplitudes(time, vout, (f1, f2, low, high), start, stop)
    if np.any(amplitudes[2:] == 0):
        raise PostError(f"{path}: no IM3 product in the record")

    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes)
    fund_dbv = levels[:2].mean()
    im3_dbv = levels[2:].mean()
    return {
        "iip3_dbm":       pin_dbm + (fund_dbv - im3_dbv) / 2,
        "iip3_worst_dbm": pin_dbm + (fund_dbv - levels[2:].max()) / 2,
        "fund_dbv":       fund_dbv,
        "im3_dbv":        im3_dbv,
    }


# ------------------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------------------

def measure_s11(path, z0, mid_hz=MID_HZ, prefix="s11"):
    table = load_table(path, ("frequency", "re_zin", "im_zin"))
    zin = table["re_zin"] + 1j * table["im_zin"]
    s11 = skrf.network.z2s(zin.reshape(-1, 1, 1), z0=z0)[:, 0, 0]

    # a perfect match reads -inf dB
    with np.errstate(divide="ignore"):
        s11_db = 20 * np.log10(np.abs(s11))
    middle = np.argmin(np.abs(table["frequency"] - mid_hz))
    return {
        f"{prefix}_max_db": s11_db.max(),
        f"{prefix}_mid_db": s11_db[middle],
    }


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def measure_nf(path, r_source, t0, at_hz, figure="nf_db"):
    table = load_table(path, ("frequency", "inoise"), minimum_rows=2)
    frequency, density = table["frequency"], table["inoise"]
    check_increasing(path, "frequency", frequency)
    if np.any(density <= 0):
        raise PostError(f"{path}: column inoise is not positive")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise PostError(f"{at_hz:g} Hz lies outside the file "
                        f"[{frequency[0]:g}, {frequency[-1]:g}] Hz")

    power = np.interp(at_hz, frequency, density**2)
    source = 4 * scipy.constants.k * t0 * r_source
    return {figure: 10 * np.log10(power / source)}


# ------------------------------------------------------------------------------
# Settling after a mode change
# ------------------------------------------------------------------------------

def settling_time(time, signal, event, final_start, final_stop, tolerance):
    """Time from event until signal stays within tolerance of its final value.

    The final value is the mean of signal over [final_start, final_stop],
    weighted by the time steps, and the tolerance is a fraction of it.
    """
    if not time[0] <= event < final_start < final_stop <= time[-1]:
        raise PostError(f"event at {event:g} s and final window "
                        f"[{final_start:g}, {final_stop:g}] s do not fit the record "
                        f"[{time[0]:g}, {time[-1]:g}] s")
    window = (time >= final_start) & (time <= final_stop)
    if np.count_nonzero(window) < 2:
        raise PostError(f"final window [{final_start:g}, {final_stop:g}] s holds "
                        f"fewer than two points")
    final = np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0])
    if final == 0:
        raise PostError("final value is zero, so a relative tolerance has no meaning")

    after = (time >= event) & (time <= final_stop)
    outside = np.abs(signal[after] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    last = time[after][np.flatnonzero(outside)[-1]]
    if last >= final_start:
        raise PostError(f"signal leaves the {tolerance:g} band inside the final window")
    return last - event


def measure_settle(path, column, events, tolerance):
    table = load_table(path, ("time", column), minimum_rows=3)
    check_increasing(path, "time", table["time"])
    figures = {}
    for name, event, final_start, final_stop in events:
        seconds = settling_time(table["time"], table[column], event,
                                final_start, final_stop, tolerance)
        figures[f"{name}_settle_ns"] = seconds * 1e9
    return figures


def parse_event(text):
    fields = text.split(":")
    if len(fields) != 4:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:EVENT:START:STOP")
    try:
        return (fields[0],) + tuple(float(field) for field in fields[1:])
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' holds a value that is not a number") from None


# ------------------------------------------------------------------------------
# Edwards-Sinsky stability
# ------------------------------------------------------------------------------

Y_COLUMNS = ("frequency",
             "re_y11", "im_y11", "re_y12", "im_y12",
             "re_y21", "im_y21", "re_y22", "im_y22")


def edwards_sinsky(s):
    """Return mu and mu' (ports swapped) for an array of 2x2 S-matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    mu = (1 - np.abs(s11)**2) / (np.abs(s22 - np.conj(s11) * delta) + coupling)
    mu_prime = (1 - np.abs(s22)**2) / (np.abs(s11 - np.conj(s22) * delta) + coupling)
    return mu, mu_prime


def least_mu(frequencies, mu, low, high, name):
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise PostError(f"no row between {low / 1e9:g} and {high / 1e9:g} GHz")
    index = np.flatnonzero(inside)[np.argmin(mu[inside])]
    return {name: mu[index], f"{name}_at_ghz": frequencies[index] / 1e9}


def load_twoport(path):
    """Frequencies and 2x2 complex matrices of a file in the Y_COLUMNS order.

    The columns are taken by position (load_table), so the same reader takes
    a file of Z parameters in that order.
    """
    table = load_table(path, Y_COLUMNS)
    matrices = np.empty((len(table["frequency"]), 2, 2), dtype=complex)
    for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
        name = f"y{row + 1}{column + 1}"
        matrices[:, row, column] = table[f"re_{name}"] + 1j * table[f"im_{name}"]
    return table["frequency"], matrices


def measure_mu(paths, z0, split_hz=None):
    """Least mu over every file, or below and above split_hz (both hold it)."""
    frequencies, worst = [], []
    for path in paths:
        frequency, y = load_twoport(path)
        s = skrf.network.y2s(y, z0=z0)

        # a lossless matched isolator divides by zero
        with np.errstate(divide="ignore", invalid="ignore"):
            mu, mu_prime = edwards_sinsky(s)
        least = np.minimum(mu, mu_prime)
        if np.any(np.isnan(least)):
            raise PostError(f"{path}: mu is undefined in some rows")
        frequencies.append(frequency)
        worst.append(least)

    frequencies = np.concatenate(frequencies)
    worst = np.concatenate(worst)
    if split_hz is None:
        return least_mu(frequencies, worst, -np.inf, np.inf, "mu_min")

    # a point that falls on the split within rounding counts in both bands
    edge = split_hz * 1e-9
    figures = least_mu(frequencies, worst, -np.inf, split_hz + edge, "mu_min")
    figures.update(least_mu(frequencies, worst, split_hz - edge, np.inf, "mu_wide_min"))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ophrys.post")
    kinds = parser.add_subparsers(dest="kind", required=True)

    iip3 = kinds.add_parser("iip3")
    iip3.add_argument("file")
    iip3.add_argument("--f1", type=float, default=2.440e9)
    iip3.add_argument("--f2", type=float, default=2.445e9)
    iip3.add_argument("--pin-dbm", type=float, default=-25.0)
    iip3.add_argument("--start", type=float, required=True)
    iip3.add_argument("--stop", type=float, required=True)

    s11 = kinds.add_parser("s11")
    s11.add_argument("file")
    s11.add_argument("--z0", type=float, default=100.0)
    s11.add_argument("--mid", type=float, default=MID_HZ)
    s11.add_argument("--prefix", default="s11")

    nf = kinds.add_parser("nf")
    nf.add_argument("file")
    nf.add_argument("--r-source", type=float, default=100.0)
    nf.add_argument("--t0", type=float, default=290.0)
    nf.add_argument("--at", type=float, default=MID_HZ)
    nf.add_argument("--figure", default="nf_db")

    settle = kinds.add_parser("settle")
    settle.add_argument("file")
    settle.add_argument("--column", required=True)
    settle.add_argument("--event", type=parse_event, action="append", required=True,
                        help="NAME:EVENT:START:STOP in seconds")
    settle.add_argument("--tolerance", type=float, default=0.02)

    mu = kinds.add_parser("mu")
    mu.add_argument("file", nargs="+")
    mu.add_argument("--z0", type=float, default=100.0)
    mu.add_argument("--split", type=float, default=None)

    return parser.parse_args(argv)


def run(arguments):
    if arguments.kind == "iip3":
        return measure_iip3(arguments.file, arguments.f1, arguments.f2,
                            arguments.pin_dbm, arguments.start, arguments.stop)
    if arguments.kind == "s11":
        return measure_s11(arguments.file, arguments.z0, arguments.mid, arguments.prefix)
    if arguments.kind == "nf":
        return measure_nf(arguments.file, arguments.r_source, arguments.t0, arguments.at,
                          arguments.figure)
    if arguments.kind == "settle":
        return measure_settle(arguments.file, arguments.column, arguments.event,
                              arguments.tolerance)
    return measure_mu(arguments.file, arguments.z0, arguments.split)


def print_figures(label, parse, measure, argv):
    """Parse argv, measure and print each figure, or print the error and fail."""
    arguments = parse(argv)
    try:
        figures = measure(arguments)
    except PostError as error:
        print(f"{label} {arguments.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        # Seven digits, so a figure just under its limit never prints as the limit
        print(f"{name} = {value:.7g}")
    return 0


def main(argv=None):
    return print_figures("post", parse_arguments, run, argv)


if __name__ == "__main__":
    sys.exit(main())
