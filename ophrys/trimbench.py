# ==============================================================================
# trimbench.py  Trim procedure run against the ngspice tank
# ==============================================================================

import os
import sys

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
        swept = pick(instrument.sweep())
    except (InstrumentError, TrimError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1

    print(f"code_error = {abs(trimmed.code - swept.code)}")
    print(f"code_trim = {trimmed.code}")
    print(f"code_sweep = {swept.code}")
    print(f"end_code = {int(trimmed.end_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
