# ==============================================================================
# trim.py  Tester trim of the tank capacitor code
# ==============================================================================

from collections.abc import Mapping
from dataclasses import dataclass
from typing import Protocol, Sequence

import numpy as np

CODES = 16
TONES_HZ = (2.405e9, 2.4425e9, 2.480e9)
MIDDLE_CODE = (CODES - 1) / 2


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Pick:
    code: int
    floor_db: float
    end_code: bool


class Instrument(Protocol):
    def read(self, code: int) -> Sequence[float]:
        """Amplitudes in dB at the three tones, with the tank set to code."""


def as_table(readings):
    if isinstance(readings, Mapping):
        codes = sorted(readings)
        if codes != list(range(CODES)):
            raise TrimError(f"readings hold codes {codes}, expected 0..{CODES - 1}")
        rows = [readings[code] for code in range(CODES)]
    else:
        rows = readings

    try:
        table = np.array(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise TrimError(f"readings are not a table of numbers ({error})") from None
    if table.shape != (CODES, len(TONES_HZ)):
        raise TrimError(f"readings have shape {table.shape}, "
                        f"expected ({CODES}, {len(TONES_HZ)})")
    if not np.all(np.isfinite(table)):
        raise TrimError("readings are not all finite")
    return table


def pick(readings):
    """Pick the code whose weakest tone is strongest.

    readings is a 16 x 3 array, or a mapping from code to three readings,
    in dB at 2.405, 2.4425 and 2.480 GHz.  Among codes whose weakest tone
    is equal, the code nearest the middle of the range (7.5) wins, then the
    lower code.  An end code (0 or 15) is flagged because the band may then
    lie outside the trim range.  Readings that are missing, not finite or
    flat (every code with the same weakest tone) raise TrimError.
    """
    table = as_table(readings)
    floor = table.min(axis=1)
    if np.all(floor == floor[0]):
        raise TrimError(f"readings are flat (every code reads {floor[0]:g} dB)")

    best = floor.max()
    tied = [code for code in range(CODES) if floor[code] == best]
    code = min(tied, key=lambda code: (abs(code - MIDDLE_CODE), code))
    return Pick(code=code, floor_db=float(best), end_code=code in (0, CODES - 1))


def trim(instrument: Instrument):
    """Read every code through the instrument and pick one."""
    return pick({code: instrument.read(code) for code in range(CODES)})
