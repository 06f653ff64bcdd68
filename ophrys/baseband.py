# ==============================================================================
# baseband.py  Receiver and mixer figures from transient records
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from ophrys.post import PostError, distinct_times, load_table, phasors, print_figures, tone_amplitudes

RECEIVER_COLUMNS = ("time", "vin", "vlna", "vi", "vq", "vant", "ilo")
MIXER_COLUMNS = ("time", "vrf", "irf", "vi", "vq")


# ------------------------------------------------------------------------------
# Common steps
# ------------------------------------------------------------------------------

def read_record(path, names):
    table = load_table(path, names, minimum_rows=2)
    table = distinct_times(path, table)
    table["z"] = table["vi"] + 1j * table["vq"]
    return table


def decibels(numerator, denominator, figure):
    if numerator == 0 or denominator == 0:
        raise PostError(f"{figure}: a bin is exactly zero")
    return 20 * math.log10(numerator / denominator)


def mean_over(time, signal, start, stop):
    """Trapezoidal mean over [start, stop], edges interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return np.trapezoid(values, points) / (stop - start)


def offset_label(offset):
    return f"{offset / 1e6:g}".replace(".", "p").replace("-", "m")


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def one_pole_gain(intermediates, gains, intermediate):
    """Gain at an IF from two points of a one-pole response.

    The inverse square of the gain is a straight line in the square of
    the IF, which holds for a single real pole at any pole frequency.
    """
    (low, high), (gain_low, gain_high) = intermediates, gains
    slope = (gain_high**-2 - gain_low**-2) / (high**2 - low**2)
    inverse = gain_low**-2 + slope * (intermediate**2 - low**2)
    if not inverse > 0:
        raise PostError(f"one-pole fit of the gain is not positive at "
                        f"{intermediate / 1e6:g} MHz")
    return inverse**-0.5


def measure_receiver(path, lo, f1, f2, pin_dbm, start, stop, vdd, reference_db,
                     source_ohm):
    table = read_record(path, RECEIVER_COLUMNS)
    time = table["time"]
    tones = np.array((f1, f2))
    products = np.array((2 * f1 - f2, 2 * f2 - f1))
    intermediates = np.abs(lo - tones)
    if f1 == f2 or products[0] <= 0 or intermediates[0] == intermediates[1]:
        raise PostError(f"tones {f1:g} and {f2:g} Hz with the LO at {lo:g} Hz "
                        f"give no usable IM3 products")

    # spectra
    vin = tone_amplitudes(time, table["vin"], tones, start, stop)
    vlna = tone_amplitudes(time, table["vlna"], tones[:1], start, stop)
    vi = tone_amplitudes(time, table["vi"], intermediates, start, stop)
    vq = tone_amplitudes(time, table["vq"], intermediates, start, stop)
    vant = tone_amplitudes(time, table["vant"], (lo,), start, stop)

    # The Q switches close a quarter LO period after the I switches, so a
    # tone at f lands at lo - f in I + jQ and its image at f - lo.
    bins = np.concatenate((lo - tones, tones - lo, lo - products))
    wanted, image, im3 = np.abs(phasors(time, table["z"], bins, start, stop)).reshape(3, 2)

    # gain and image per tone
    figures = {}
    for signal, name in ((vi, "i"), (vq, "q")):
        gains = [decibels(signal[k], vin[k], f"gain_{name}_if{k + 1}_db") for k in (0, 1)]
        figures[f"gain_{name}_db"] = min(gains)
        figures[f"gain_{name}_if1_db"], figures[f"gain_{name}_if2_db"] = gains
    images = [decibels(wanted[k], image[k], f"image_if{k + 1}_db") for k in (0, 1)]
    figures["image_db"] = min(images)
    figures["image_if1_db"], figures["image_if2_db"] = images

    figures["lna_gain_db"] = decibels(vlna[0], vin[0], "lna_gain_db")
    figures["lna_delta_db"] = figures["lna_gain_db"] - reference_db

    # IM3 products referred to the input pins
    gains = wanted / vin
    fund_dbv = np.mean(20 * np.log10(vin))
    iip3 = []
    for product, level in zip(products, im3):
        if level == 0:
            raise PostError(f"{path}: no IM3 product at {product:g} Hz")
        referred = level / one_pole_gain(intermediates, gains, abs(lo - product))
        iip3.append(pin_dbm + (fund_dbv - 20 * math.log10(referred)) / 2)
    figures["iip3_dbm"] = min(iip3)
    figures["iip3_low_dbm"], figures["iip3_high_dbm"] = iip3

    # LO leakage and supply
    figures["leak_dbm"] = decibels(vant[0], math.sqrt(2 * source_ohm * 1e-3), "leak_dbm")
    figures["lo_power_mw"] = vdd * mean_over(time, table["ilo"], start, stop) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Mixer bench
# ------------------------------------------------------------------------------

def conversion_gain_db(table, lo, offset, start, stop, figure):
    time = table["time"]
    level = abs(phasors(time, table["z"], (-offset,), start, stop)[0])
    drive = tone_amplitudes(time, table["vrf"], (lo + offset,), start, stop)[0]
    return decibels(level, drive, figure)


def measure_mixer(path, lo, offsets, image_offsets, start, stop, pd_start, pd_stop):
    if (pd_start is None) != (pd_stop is None):
        raise PostError("--pd-start and --pd-stop go together")
    table = read_record(path, MIXER_COLUMNS)
    time = table["time"]

    # input impedance of one side
    carriers = lo + np.array(offsets)
    voltages = phasors(time, table["vrf"], carriers, start, stop)
    currents = phasors(time, table["irf"], carriers, start, stop)
    figures = {}
    for offset, carrier, voltage, current in zip(offsets, carriers, voltages, currents):
        if voltage == 0 or current == 0:
            raise PostError(f"{path}: no drive at {carrier:g} Hz")
        admittance = 2 * current / voltage
        label = offset_label(offset)
        figures[f"zin_r_{label}mhz_ohm"] = 1 / admittance.real
        figures[f"zin_c_{label}mhz_ff"] = admittance.imag / (2 * np.pi * carrier) * 1e15

    # conversion gain and image
    first = image_offsets[0]
    figures["conv_gain_db"] = conversion_gain_db(table, lo, first, start, stop, "conv_gain_db")
    bins = np.concatenate((-np.array(image_offsets), image_offsets))
    wanted, image = np.abs(phasors(time, table["z"], bins, start, stop)).reshape(2, -1)
    images = {}
    for offset, level, leak in zip(image_offsets, wanted, image):
        name = f"image_{offset_label(offset)}mhz_db"
        images[name] = decibels(level, leak, name)
    figures["image_db"] = min(images.values())
    figures.update(images)

    # power-down window
    if pd_start is not None:
        figures["conv_gain_pd_db"] = conversion_gain_db(table, lo, first, pd_start, pd_stop,
                                                        "conv_gain_pd_db")
        figures["pd_drop_db"] = figures["conv_gain_db"] - figures["conv_gain_pd_db"]
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_offsets(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' holds a value that is not a number") from None


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ophrys.baseband")
    kinds = parser.add_subparsers(dest="kind", required=True)

    receiver = kinds.add_parser("receiver")
    receiver.add_argument("file")
    receiver.add_argument("--lo", type=float, default=2.4325e9)
    receiver.add_argument("--f1", type=float, default=2.440e9)
    receiver.add_argument("--f2", type=float, default=2.445e9)
    receiver.add_argument("--pin-dbm", type=float, default=-25.0)
    receiver.add_argument("--start", type=float, required=True)
    receiver.add_argument("--stop", type=float, required=True)
    receiver.add_argument("--vdd", type=float, default=1.8)
    receiver.add_argument("--reference-db", type=float, required=True)
    receiver.add_argument("--source-ohm", type=float, default=100.0)

    mixer = kinds.add_parser("mixer")
    mixer.add_argument("file")
    mixer.add_argument("--lo", type=float, default=2.4325e9)
    mixer.add_argument("--offsets", type=parse_offsets, required=True)
    mixer.add_argument("--image-offsets", type=parse_offsets, required=True)
    mixer.add_argument("--start", type=float, required=True)
    mixer.add_argument("--stop", type=float, required=True)
    mixer.add_argument("--pd-start", type=float, default=None)
    mixer.add_argument("--pd-stop", type=float, default=None)

    return parser.parse_args(argv)


def run(arguments):
    if arguments.kind == "receiver":
        return measure_receiver(arguments.file, arguments.lo, arguments.f1, arguments.f2,
                                arguments.pin_dbm, arguments.start, arguments.stop,
                                arguments.vdd, arguments.reference_db, arguments.source_ohm)
    return measure_mixer(arguments.file, arguments.lo, arguments.offsets,
                         arguments.image_offsets, arguments.start, arguments.stop,
                         arguments.pd_start, arguments.pd_stop)


def main(argv=None):
    return print_figures("baseband", parse_arguments, run, argv)


if __name__ == "__main__":
    sys.exit(main())
