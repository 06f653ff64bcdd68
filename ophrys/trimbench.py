# ==============================================================================
# trimbench.py  Tester trim of the macro in the time domain
# ==============================================================================

import os
import sys

import numpy as np

from ophrys.instrument import InstrumentError, SpiceInstrument
from ophrys.trim import TrimError, pick, trim


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise InstrumentError(f"{name} is not set")
    return value


def main():
    try:
        seed_text = os.environ.get("SIGNOFF_SEED", "").strip() or "1"
        try:
            seed = int(seed_text)
        except ValueError:
            raise InstrumentError(f"SIGNOFF_SEED '{seed_text}' is not an integer") from None

        instrument = SpiceInstrument(header=environment("SIGNOFF_HEADER"),
                                     netlist=environment("SIGNOFF_NETLIST"),
                                     run_dir=environment("SIGNOFF_DIR"),
                                     root=os.getcwd(), seed=seed)
        trimmed = trim(instrument)
        readings = instrument.run()
        swept = pick(readings.sweep)
    except (InstrumentError, TrimError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1

    schedule = instrument.schedule
    figures = {
        "code_error": abs(trimmed.code - swept.code),
        "code_trim": trimmed.code,
        "code_sweep": swept.code,
        "end_code": int(trimmed.end_code),
        "test_time_us": f"{schedule.test_time * 1e6:.3f}",
        "settle_error_db": f"{np.max(np.abs(readings.tester - readings.check)):.4f}",
        "reading_error_db": f"{np.max(np.abs(readings.tester - readings.sweep)):.4f}",
        "wait_ns": f"{schedule.wait * 1e9:g}",
        "tone_dbm": f"{instrument.tone_dbm:g}",
        "tran_points": readings.points,
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
