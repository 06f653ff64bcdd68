# ==============================================================================
# coupling.py  Parasitic coupling between nets of the extracted core
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

CELL = "ophrys_core"
PAIRS = (("outn", "gp"), ("outp", "gn"))

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class CouplingError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def cell_body(text, cell=CELL):
    body, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if found:
                raise CouplingError(f"subcircuit {cell} is defined twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if not found:
        raise CouplingError(f"no subcircuit {cell}")
    if inside:
        raise CouplingError(f"subcircuit {cell} has no .ends")
    return body


def coupling(text, pairs=PAIRS, cell=CELL):
    """Capacitance (F) of the plain capacitors between each pair of nets."""
    body = cell_body(text, cell)
    nets = {word for words in body for word in words[1:]}
    for pair in pairs:
        for net in pair:
            if net not in nets:
                raise CouplingError(f"net {net} is not in subcircuit {cell}")

    totals = {pair: 0.0 for pair in pairs}
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor '{' '.join(words)}' has no value")
        ends = {words[1], words[2]}
        for pair in pairs:
            if ends == set(pair):
                totals[pair] += spice_value(words[3])
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ophrys.coupling")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise CouplingError("no netlist given and SIGNOFF_NETLIST is not set")
        path = Path(arguments.netlist)
        if not path.is_file():
            raise CouplingError(f"{path}: no such file")
        totals = coupling(path.read_text())
    except (CouplingError, OSError, UnicodeDecodeError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for (first, second), farads in totals.items():
        print(f"c_{first}_{second}_ff = {farads * 1e15:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
