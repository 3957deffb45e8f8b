# ============================================================================
# overload_post.py             recovery of the overload bench's codes
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spectrum  # noqa: E402
from codes import codes_from_table, period_samples  # noqa: E402
from top import first_period  # noqa: E402

LEVEL = -0.707
FULL_RUN = 3                       # full-scale codes in a row that count as overload
SETTLE = 64
MEAN = 128
LEVELS = 7


def recovery(levels, first):
    """Periods from the first conversion period to the end of the last run
    of FULL_RUN or more full-scale codes, 0 if there is none."""
    full = np.abs(levels[first:]) == LEVELS
    end, run = 0, 0
    for n, at_limit in enumerate(full):
        run = run + 1 if at_limit else 0
        if run >= FULL_RUN:
            end = n + 1
    return end


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = None
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("cal_cycles = "):
            cycles = float(line.split("=")[1])
    if cycles is None:
        raise spectrum.RecordError("the run printed no cal_cycles")
    _, levels, trim = codes_from_table(spectrum.load_codes(folder / "codes.txt"), vdd)
    samples = period_samples(levels)
    first = first_period(cycles)
    window = samples[first + SETTLE:first + SETTLE + MEAN]
    if window.size != MEAN:
        raise spectrum.RecordError(f"only {samples.size - first} conversion periods in the record")
    print(f"trim_code = {int(trim[-1])}")
    print(f"recovery_periods = {recovery(samples, first)}")
    print(f"dc_error_pct = {abs(100 * (window.mean() / LEVELS - LEVEL)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spectrum.RecordError, OSError, KeyError, ValueError) as error:
        print(f"overload_post: {error}", file=sys.stderr)
        sys.exit(1)
