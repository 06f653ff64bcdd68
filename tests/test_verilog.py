# ==============================================================================
# test_verilog.py  The core's Verilog pins against its SPICE subcircuit
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
VERILOG = ROOT / "cells" / "ophrys_core.v"
SPICE = ROOT / "cells" / "ophrys_core.spice"

DIRECTIONS = {"input", "output", "inout"}


def subckt_ports(text, name):
    """Ports of the named .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise ValueError(f"no .subckt {name}")


def module_ports(text, name):
    """Ports of the named module in order, each with its direction.

    Takes a header with ANSI declarations (input wire a, b, ...), where a bare
    name keeps the direction before it, or a plain list (a, b, ...) whose
    directions are declared in the body.
    """
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                      text, flags=re.S)
    if not match:
        raise ValueError(f"no module {name}")
    header, body = match.groups()

    ports, direction = [], None
    for item in header.split(","):
        words = item.split()
        if not words:
            raise ValueError(f"empty port in module {name}")
        if words[0] in DIRECTIONS:
            direction = words[0]
        ports.append([words[-1], direction])

    declared = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for port in names.replace("wire", " ").split(","):
            declared[port.strip()] = kind
    for port in ports:
        if port[0] in declared:
            port[1] = declared[port[0]]
    return [tuple(port) for port in ports]


def verilog_ports():
    return module_ports(VERILOG.read_text(), "ophrys_core")


def test_ports_follow_the_subckt():
    names = [name for name, _ in verilog_ports()]
    assert names == subckt_ports(SPICE.read_text(), "ophrys_core")


def test_directions():
    directions = dict(verilog_ports())
    assert all(direction in DIRECTIONS for direction in directions.values()), directions
    assert {name for name, kind in directions.items() if kind == "output"} == {"outp", "outn"}
    assert {name for name, kind in directions.items() if kind == "inout"} == {"vdd", "vss"}


def test_no_behaviour():
    body = re.sub(r"//[^\n]*", "", VERILOG.read_text())
    for word in ("assign", "always", "initial", "reg"):
        assert not re.search(rf"\b{word}\b", body), word


# The comparison itself must see a port moved or lost
@pytest.mark.parametrize("change", [
    lambda text: text.replace("input  wire hg,\n    input  wire pd,",
                              "input  wire pd,\n    input  wire hg,"),
    lambda text: text.replace("    input  wire trim0,\n", ""),
    lambda text: text.replace("inout  wire vss", "inout  wire gnd"),
])
def test_changed_module_differs(change):
    text = VERILOG.read_text()
    changed = change(text)
    assert changed != text
    names = [name for name, _ in module_ports(changed, "ophrys_core")]
    assert names != subckt_ports(SPICE.read_text(), "ophrys_core")


def test_plain_header():
    text = ("module ophrys_core (a, b, c);\n"
            "  input a, b;\n  output wire c;\nendmodule\n")
    assert module_ports(text, "ophrys_core") == [("a", "input"), ("b", "input"), ("c", "output")]


def test_continued_subckt():
    text = "* title\n.subckt cell a b\n+ c d w=1\n.ends\n"
    assert subckt_ports(text, "cell") == ["a", "b", "c", "d"]


@pytest.mark.skipif(not shutil.which("iverilog"), reason="iverilog is not installed")
def test_iverilog_reads_it(tmp_path):
    result = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "a.out"), str(VERILOG)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
