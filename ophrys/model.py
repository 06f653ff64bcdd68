# ==============================================================================
# model.py  Core two-port closed by the coils and bench load
# ==============================================================================

from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np
import scipy.interpolate
import scipy.optimize

from ophrys.instrument import NOISE_DB, STEP_DB
from ophrys.trim import CODES, TONES_HZ, pick

MID_HZ = 2.44e9
TABLE_NAME = "core_y.txt"
TABLE_HEADER = ("code", "frequency_hz", "y11_re", "y11_im", "y12_re", "y12_im",
                "y21_re", "y21_im", "y22_re", "y22_im")
MINIMUM_POINTS = 4


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Surroundings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Surroundings:
    """Coils, routing, mixer input and source, with their datasheet values.

    Every element is given per side. The differential admittance of a
    balanced load is half of the admittance of one side.
    """

    coil_h:     float = 4e-9
    coil_q:     float = 10.0
    coil_q_hz:  float = 2.4425e9
    route_ohm:  float = 0.5
    route_f:    float = 25e-15
    mixer_ohm:  float = 2e3
    mixer_f:    float = 100e-15
    source_ohm: float = 50.0
    couple_f:   float = 100e-12

    @property
    def coil_ohm(self):
        return 2 * np.pi * self.coil_q_hz * self.coil_h / self.coil_q

    def side_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        coil = 1 / (self.coil_ohm + self.route_ohm + 1j * omega * self.coil_h)
        return coil + 1 / self.mixer_ohm + 1j * omega * (self.mixer_f + self.route_f)

    def output_admittance(self, frequency):
        return self.side_admittance(frequency) / 2

    def source_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 2 * (self.source_ohm + 1 / (1j * omega * self.couple_f))

    def load_ohm(self, frequency=MID_HZ):
        """Parallel resistance of one side of the load (coil and mixer)."""
        return float(1 / np.real(self.side_admittance(frequency)))


DATASHEET = Surroundings()


# ------------------------------------------------------------------------------
# Two-port table
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Table:
    """Differential Y-parameters of the core, y[code, point, row, column].

    Port 1 is inp/inn and port 2 is outp/outn.
    """

    frequency: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        y = np.asarray(self.y, dtype=complex)
        if frequency.ndim != 1 or len(frequency) < MINIMUM_POINTS:
            raise ModelError(f"a table needs at least {MINIMUM_POINTS} frequencies")
        if y.shape != (CODES, len(frequency), 2, 2):
            raise ModelError(f"Y has shape {y.shape}, expected "
                             f"({CODES}, {len(frequency)}, 2, 2)")
        if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(y)):
            raise ModelError("the table is not all finite")
        if np.any(np.diff(frequency) <= 0):
            raise ModelError("the frequencies are not strictly increasing")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "y", y)

    @cached_property
    def spline(self):
        return scipy.interpolate.CubicSpline(self.frequency, self.y, axis=1,
                                             extrapolate=False)

    def at(self, code, frequency):
        """Y at any frequency inside the grid, shape (..., 2, 2)."""
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low) or np.any(frequency > high):
            raise ModelError(f"{np.min(frequency):.6g} to {np.max(frequency):.6g} Hz "
                             f"is outside the table ({low:.6g} to {high:.6g} Hz)")
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} out of range")
        return self.spline(frequency)[code]


def write_table(path, table):
    rows = [" ".join(TABLE_HEADER)]
    for code in range(CODES):
        for index, frequency in enumerate(table.frequency):
            values = table.y[code, index].reshape(4)
            numbers = " ".join(f"{part:.12e}" for value in values
                               for part in (value.real, value.imag))
            rows.append(f"{code} {frequency:.12e} {numbers}")
    Path(path).write_text("\n".join(rows) + "\n")


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)
                if line.strip()]
    if not numbered or tuple(numbered[0][1]) != TABLE_HEADER:
        raise ModelError(f"{path}: first line is not '{' '.join(TABLE_HEADER)}'")

    rows = {}
    for number, fields in numbered[1:]:
        if len(fields) != len(TABLE_HEADER):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, "
                             f"expected {len(TABLE_HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers") from None
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}:{number}: value not finite")
        code = values[0]
        if code != int(code) or not 0 <= code < CODES:
            raise ModelError(f"{path}:{number}: code {fields[0]} out of range")
        rows.setdefault(int(code), []).append(values[1:])

    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise ModelError(f"{path}: no rows for code(s) {missing}")

    frequency = np.array([row[0] for row in rows[0]])
    y = np.empty((CODES, len(frequency), 2, 2), dtype=complex)
    for code in range(CODES):
        data = np.array(rows[code])
        if data.shape[0] != len(frequency) or not np.array_equal(data[:, 0], frequency):
            raise ModelError(f"{path}: code {code} has other frequencies than code 0")
        y[code] = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 2, 2)

    try:
        table = Table(frequency, y)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    if frequency[0] > min(TONES_HZ) or frequency[-1] < max(TONES_HZ):
        raise ModelError(f"{path}: {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                         f"does not cover the band")
    return table


# ------------------------------------------------------------------------------
# Closure
# ------------------------------------------------------------------------------

def voltage_gain(y, load):
    """Av = -Y21 / (Y22 + YL)"""
    return -y[..., 1, 0] / (y[..., 1, 1] + load)


def input_admittance(y, load):
    """Yin = Y11 - Y12 Y21 / (Y22 + YL)"""
    return y[..., 0, 0] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 1, 1] + load)


def output_per_emf(y, load, source):
    """Vout / Es = Av / (1 + Zs Yin)"""
    return voltage_gain(y, load) / (1 + source * input_admittance(y, load))


def gain_db(table, code, frequency=MID_HZ, surroundings=DATASHEET):
    y = table.at(code, frequency)
    return float(20 * np.log10(abs(voltage_gain(y, surroundings.output_admittance(frequency)))))


def readings(table, surroundings=DATASHEET):
    """Output per source EMF (dB) at the tester's tones, one row per code."""
    tones = np.array(TONES_HZ)
    load = surroundings.output_admittance(tones)
    source = surroundings.source_impedance(tones)
    return np.array([20 * np.log10(np.abs(output_per_emf(table.at(code, tones), load, source)))
                     for code in range(CODES)])


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def susceptance(table, code, frequency, surroundings=DATASHEET):
    """Im(Y22 + YL)"""
    y22 = table.at(code, frequency)[..., 1, 1]
    return np.imag(y22 + surroundings.output_admittance(frequency))


def tank_frequency(table, code, surroundings=DATASHEET):
    """Where Im(Y22 + YL) rises through zero inside the grid."""
    grid = table.frequency
    level = susceptance(table, code, grid, surroundings)
    rising = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    if len(rising) != 1:
        raise ModelError(f"code {code}: {len(rising)} tank resonances between "
                         f"{grid[0] / 1e9:.4g} and {grid[-1] / 1e9:.4g} GHz, expected 1")
    index = rising[0]
    return scipy.optimize.brentq(lambda frequency: susceptance(table, code, frequency,
                                                               surroundings),
                                 grid[index], grid[index + 1], xtol=1.0)


def tank_frequencies(table, surroundings=DATASHEET):
    return np.array([tank_frequency(table, code, surroundings) for code in range(CODES)])


def tank_q(table, code, surroundings=DATASHEET):
    """Q = f0 (dB/df) / 2G at the tank frequency."""
    centre = tank_frequency(table, code, surroundings)
    step = 1e-5 * centre
    slope = (susceptance(table, code, centre + step, surroundings)
             - susceptance(table, code, centre - step, surroundings)) / (2 * step)
    conductance = np.real(table.at(code, centre)[1, 1]
                          + surroundings.output_admittance(centre))
    return float(centre * slope / (2 * conductance))


def gain_peak(table, code, surroundings=DATASHEET):
    """Frequency of the largest |Av|, which a low-Q tank puts above its zero."""
    def loss(frequency):
        y = table.at(code, frequency)
        return -abs(voltage_gain(y, surroundings.output_admittance(frequency)))

    grid = table.frequency
    level = [loss(frequency) for frequency in grid]
    top = int(np.argmin(level))
    if top in (0, len(grid) - 1):
        raise ModelError(f"code {code}: the gain peaks at the end of the table")
    found = scipy.optimize.minimize_scalar(loss, bounds=(grid[top - 1], grid[top + 1]),
                                           method="bounded", options={"xatol": 1.0})
    return float(found.x)


def perturb_bank(table, bit, farads):
    """Add a differential capacitance to Y22 of every code with the bit set.

    A change of C on each side of the bank is C/2 across the port.
    """
    if not 0 <= bit < 4:
        raise ModelError(f"bit {bit} out of range")
    y = table.y.copy()
    omega = 2 * np.pi * table.frequency
    for code in range(CODES):
        if code >> bit & 1:
            y[code, :, 1, 1] += 1j * omega * farads
    return Table(table.frequency, y)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_pick(table, surroundings=DATASHEET):
    return pick(readings(table, surroundings))


def noisy_trim_pick(table, generator, noise_db=NOISE_DB, step_db=STEP_DB,
                    surroundings=DATASHEET):
    """Trim on readings with Gaussian noise, rounded as the tester rounds.

    The draws run code by code, in the order the tester reads.
    """
    clean = readings(table, surroundings)
    noisy = clean + generator.normal(0.0, noise_db, clean.shape)
    return pick(np.round(noisy / step_db) * step_db)


def trimmed_gain_db(table, surroundings=DATASHEET):
    chosen = trim_pick(table, surroundings)
    return chosen, gain_db(table, chosen.code, MID_HZ, surroundings)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_fit(pair_power, sink_power, source_power, gate_drive):
    """gamma and gamma gm,sink Rs from output noise powers at one frequency."""
    if not source_power > 0:
        raise ModelError(f"source noise power is {source_power}")
    return pair_power / source_power * gate_drive, sink_power / source_power


def noise_factor(gamma, gate_drive, sink_term, load_ohm, source_ohm=DATASHEET.source_ohm):
    """F = 1 + gamma/(1+A) + 4 Rs/RL + gamma gm,sink Rs, with gate_drive = 1 + A."""
    return 1 + gamma / gate_drive + 4 * source_ohm / load_ohm + sink_term
