# ==============================================================================
# records.py  Long model records over supply, temperature and mismatch
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ophrys import model
from ophrys.trim import CODES, TONES_HZ

BAND_POINTS = 16
CENTRE_HZ = 2.4425e9
GAIN_LIMIT_DB = 14.0
MISMATCH_SEED = 2026
DRAWS = 1000

# MIM area mismatch of the kit's model, sigma(dC/C) = 4.7e-3 um / sqrt(w l)
MIM_MISMATCH_UM = 4.7e-3
UNIT_SIDE_UM = 3.28
FIXED_UNITS = 19
MIM_AREA_F_PER_UM2 = {"tt": 2.00e-15, "high": 2.231e-15, "low": 1.778e-15}


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    passives: str
    vdd: float
    temp: float
    folder: Path


def read_point(folder):
    header = folder / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header}: no such file")
    text = header.read_text()
    corner = re.match(r"\* (?:run at )?(\w+)", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    process = re.search(r"parameters_fet_(\w+)\.spice", text)
    passives = re.search(r"rescap/res_(\w+?)__cap_(\w+?)\.spice", text)
    if not (corner and temp and vdd and process and passives):
        raise RecordError(f"{header}: corner, temperature, supply or models not found")
    cap = passives[2] if passives[2] != "typical" else "tt"
    return Point(corner=corner[1], process=process[1], passives=cap,
                 vdd=float(vdd[1]), temp=float(temp[1]), folder=folder)


def points(run):
    folders = sorted(path.parent for path in Path(run).glob("*/" + model.TABLE_NAME))
    if not folders:
        raise RecordError(f"{run}: no run folders with {model.TABLE_NAME}")
    return [read_point(folder) for folder in folders]


# ------------------------------------------------------------------------------
# Supply and temperature
# ------------------------------------------------------------------------------

def band_gain_db(table, code):
    band = np.linspace(TONES_HZ[0], TONES_HZ[-1], BAND_POINTS)
    return min(model.gain_db(table, code, frequency) for frequency in band)


def operating_record(point):
    table = model.load_table(point.folder / model.TABLE_NAME)
    chosen, gain_mid = model.trimmed_gain_db(table)
    return {
        "code": chosen.code,
        "end_code": chosen.end_code,
        "gain_mid_db": gain_mid,
        "gain_band_db": band_gain_db(table, chosen.code),
        "tank_error_mhz": (model.tank_frequency(table, 8) - CENTRE_HZ) / 1e6,
        "peak_error_mhz": (model.gain_peak(table, 8) - CENTRE_HZ) / 1e6,
        "trimmed_peak_error_mhz": (model.gain_peak(table, chosen.code) - CENTRE_HZ) / 1e6,
    }


# ------------------------------------------------------------------------------
# Bank mismatch
# ------------------------------------------------------------------------------

def unit_sigma_farads(passives):
    area = UNIT_SIDE_UM ** 2
    return MIM_AREA_F_PER_UM2[passives] * area * MIM_MISMATCH_UM / np.sqrt(area)


def mismatched(table, generator, sigma):
    """One draw of every bank and fixed unit, per side.

    A unit pair on and in series across the port adds (dCp + dCn) / 4 to
    the differential capacitance. Units behind an off switch are left
    alone, because the switch's own capacitance in series hides them.
    """
    y = table.y.copy()
    omega = 2 * np.pi * table.frequency
    fixed = generator.normal(0.0, sigma, (2, FIXED_UNITS)).sum() / 4
    y[:, :, 1, 1] += 1j * omega * fixed
    for bit in range(4):
        extra = generator.normal(0.0, sigma, (2, 2 ** bit)).sum() / 4
        for code in range(CODES):
            if code >> bit & 1:
                y[code, :, 1, 1] += 1j * omega * extra
    return model.Table(table.frequency, y)


def mismatch_record(point, draws=DRAWS, seed=MISMATCH_SEED):
    table = model.load_table(point.folder / model.TABLE_NAME)
    sigma = unit_sigma_farads(point.passives)
    generator = np.random.default_rng(seed)
    errors, gains, ends = [], [], 0
    for _ in range(draws):
        drawn = mismatched(table, generator, sigma)
        swept = model.trim_pick(drawn)
        picked = model.noisy_trim_pick(drawn, generator)
        errors.append(abs(picked.code - swept.code))
        gains.append(band_gain_db(drawn, picked.code))
        ends += picked.end_code
    errors, gains = np.array(errors), np.array(gains)
    return {
        "sigma_af": sigma * 1e18,
        "error_0": int(np.sum(errors == 0)),
        "error_1": int(np.sum(errors == 1)),
        "error_more": int(np.sum(errors > 1)),
        "end_codes": ends,
        "gain_least_db": float(gains.min()),
        "gain_median_db": float(np.median(gains)),
        "gain_below_limit": int(np.sum(gains < GAIN_LIMIT_DB)),
    }


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width)
                                   for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def operating_table(found):
    header = ("Corner", "Supply", "Temp", "Code", "Gain 2.44", "Band gain",
              "Tank f(8)", "Peak f(8)", "Trimmed peak", "Gain row")
    rows = []
    for point in sorted(found, key=lambda point: (point.corner, point.vdd, point.temp)):
        record = operating_record(point)
        rows.append((point.corner, f"{point.vdd:.2f} V", f"{point.temp:.0f} C",
                     f"{record['code']}{' (end)' if record['end_code'] else ''}",
                     f"{record['gain_mid_db']:.2f}", f"{record['gain_band_db']:.2f}",
                     f"{record['tank_error_mhz']:+.1f}", f"{record['peak_error_mhz']:+.1f}",
                     f"{record['trimmed_peak_error_mhz']:+.1f}",
                     "met" if record["gain_band_db"] >= GAIN_LIMIT_DB else "missed"))
    return rst_table(header, rows)


def mismatch_table(found, draws):
    header = ("Corner", "Unit sigma", "Error 0", "Error 1", "Error 2+", "End codes",
              "Least gain", "Median gain", "Under 14 dB")
    rows = []
    for point in found:
        record = mismatch_record(point, draws)
        rows.append((point.corner, f"{record['sigma_af']:.0f} aF", record["error_0"],
                     record["error_1"], record["error_more"], record["end_codes"],
                     f"{record['gain_least_db']:.2f}", f"{record['gain_median_db']:.2f}",
                     record["gain_below_limit"]))
    return rst_table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ophrys.records")
    parser.add_argument("kind", choices=("operating", "mismatch"))
    parser.add_argument("run", help="folder holding one run folder a point")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--expect", type=int, default=None,
                        help="number of run folders that the record must hold")
    arguments = parser.parse_args(argv)
    try:
        found = points(arguments.run)
        if arguments.expect is not None and len(found) != arguments.expect:
            raise RecordError(f"{arguments.run}: {len(found)} run folders, "
                              f"expected {arguments.expect}")
        if arguments.kind == "operating":
            print(operating_table(found))
        else:
            print(mismatch_table(found, arguments.draws))
    except (RecordError, model.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
