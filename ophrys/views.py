# ==============================================================================
# views.py  Touchstone views of the extracted macro from the stability bench
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from ophrys import post

Z0_OHM = 100.0
LOW_HZ = 0.1e9
HIGH_HZ = 10e9
CODES = range(16)
MODES = {"hg": "high gain (hg = 1)", "lg": "low gain (hg = 0)"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PREFIX = "ophrys_tank"

# The stability bench's files of the trimmed code, and the line of its log
# that gives the code
RUN_FILE = "y_{mode}_trim.txt"
RUN_LOG = "run.log"
CODE_LINE = re.compile(r"^\s*best_code\s*=\s*(\S+)\s*$", re.M)

# A column name of the header: y11_re, re_y11, z21_im, ...
COLUMN_NAME = re.compile(r"^(?:(re|im)_)?([yz])([12][12])(?:_(re|im))?$")
COLUMN_ORDER = [(index, part) for index in ("11", "12", "21", "22") for part in ("re", "im")]


class ViewError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parameter_kind(path):
    """'y' or 'z', from the header line, which must name the columns in order."""
    try:
        lines = post.read_lines(path)
    except post.PostError as error:
        raise ViewError(str(error)) from None
    header = next((line.split() for line in lines if line.strip()), None)
    if header is None:
        raise ViewError(f"{path}: empty file")

    names = header[1:]
    kinds, order = set(), []
    for name in names:
        match = COLUMN_NAME.match(name.lower())
        if not match or bool(match.group(1)) == bool(match.group(4)):
            raise ViewError(f"{path}: the header ({' '.join(header)}) does not name "
                            f"the Y or Z columns")
        kinds.add(match.group(2))
        order.append((match.group(3), match.group(1) or match.group(4)))
    if header[0].lower() != "frequency" or order != COLUMN_ORDER or len(kinds) != 1:
        raise ViewError(f"{path}: the header ({' '.join(header)}) is not frequency and "
                        f"the re and im of one kind's 11 12 21 22")
    return kinds.pop()


def read_twoport(path, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Frequencies and Y or Z matrices of a bench file, kept from low_hz up to high_hz."""
    kind = parameter_kind(path)
    try:
        frequency, matrices = post.load_twoport(path)
        post.check_increasing(path, "frequency", frequency)
    except post.PostError as error:
        raise ViewError(str(error)) from None

    # a point that falls on an edge within rounding is kept
    slack = 1e-9
    if frequency[0] > low_hz * (1 + slack) or frequency[-1] < high_hz * (1 - slack):
        raise ViewError(f"{path}: {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                        f"does not cover {low_hz / 1e9:g} to {high_hz / 1e9:g} GHz")
    # The grid's first point at or above high_hz closes the band, because a
    # logarithmic sweep seldom lands on it exactly
    last = np.searchsorted(frequency, high_hz * (1 - slack))
    inside = (frequency >= low_hz * (1 - slack)) & (np.arange(len(frequency)) <= last)
    return kind, frequency[inside], matrices[inside]


def run_code(path):
    """The trimmed tank code that a stability run printed in its log."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    values = CODE_LINE.findall(path.read_text(errors="replace"))
    if not values:
        raise ViewError(f"{path}: no best_code line")
    try:
        codes = {float(value) for value in values}
    except ValueError:
        raise ViewError(f"{path}: best_code is not a number") from None
    if len(codes) > 1:
        raise ViewError(f"{path}: more than one best_code ({sorted(codes)})")
    code = codes.pop()
    if code not in CODES:
        raise ViewError(f"{path}: best_code {code:g} is not a code 0 to 15")
    return int(code)


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def network(kind, frequency, matrices, z0=Z0_OHM):
    """skrf network of S parameters referred to z0 at both ports."""
    with np.errstate(divide="ignore", invalid="ignore"):
        if kind == "y":
            s = skrf.network.y2s(matrices, z0=z0)
        else:
            s = skrf.network.z2s(matrices, z0=z0)
    if not np.all(np.isfinite(s)):
        raise ViewError("the S parameters are not finite in some rows")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def comments(source, corner, mode, code):
    return "\n".join([
        f" ophrys-tank macro, corner {corner}, {MODES[mode]}, tank code {code} "
        f"(trimmed), bias trim 4",
        " from the extracted core (capacitance only) with its coils, stability bench, "
        "mixer load on the outputs",
        " differential two-port: port 1 inp - inn, port 2 outp - outn",
        f" source {source}",
    ])


def convert(source, target, corner, mode, code, z0=Z0_OHM, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Write one bench file as a Touchstone .s2p referred to z0."""
    if mode not in MODES:
        raise ViewError(f"mode {mode} is not one of {', '.join(MODES)}")
    if code not in CODES:
        raise ViewError(f"code {code} is not a code 0 to 15")
    kind, frequency, matrices = read_twoport(source, low_hz, high_hz)
    try:
        net = network(kind, frequency, matrices, z0)
    except ViewError as error:
        raise ViewError(f"{source}: {error}") from None
    target = Path(target)
    net.name = target.stem
    net.comments = comments(source, corner, mode, code)
    text = net.write_touchstone(return_string=True, skrf_comment=False)

    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".part")
    partial.write_text(text)
    partial.replace(target)
    return target


def convert_runs(folder, out, corners=CORNERS, prefix=PREFIX, z0=Z0_OHM):
    """Both modes at each corner of a stability run folder (--out .../spec/stability).

    Every input is found before anything is written, and all that is missing
    is named at once.
    """
    folder, out = Path(folder), Path(out)
    jobs, problems = [], []
    for corner in corners:
        run = folder / corner
        try:
            code = run_code(run / RUN_LOG)
        except ViewError as error:
            problems.append(str(error))
            code = None
        for mode in MODES:
            source = run / RUN_FILE.format(mode=mode)
            if not source.is_file():
                problems.append(f"{source}: no such file")
            jobs.append((source, out / f"{prefix}_{mode}_{corner}.s2p", corner, mode, code))
    if problems:
        raise ViewError("\n".join(problems))
    return [convert(*job, z0=z0) for job in jobs]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ophrys.views")
    kinds = parser.add_subparsers(dest="kind", required=True)

    one = kinds.add_parser("convert", help="one Y or Z file to one .s2p")
    one.add_argument("file")
    one.add_argument("target")
    one.add_argument("--corner", required=True)
    one.add_argument("--mode", choices=tuple(MODES), required=True)
    one.add_argument("--code", type=int, required=True)
    one.add_argument("--z0", type=float, default=Z0_OHM)

    runs = kinds.add_parser("runs", help="both modes at every corner of a stability run")
    runs.add_argument("folder", help="the bench's folder, OUT/spec/stability")
    runs.add_argument("out")
    runs.add_argument("--corners", default=",".join(CORNERS))
    runs.add_argument("--prefix", default=PREFIX)
    runs.add_argument("--z0", type=float, default=Z0_OHM)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.kind == "convert":
            written = [convert(arguments.file, arguments.target, arguments.corner,
                               arguments.mode, arguments.code, arguments.z0)]
        else:
            corners = [corner for corner in arguments.corners.split(",") if corner]
            if not corners:
                raise ViewError("no corner given")
            written = convert_runs(arguments.folder, arguments.out, corners,
                                   arguments.prefix, arguments.z0)
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
