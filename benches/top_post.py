# ============================================================================
# top_post.py                  DC transfer of the top bench's codes
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spectrum  # noqa: E402
from codes import codes_from_table, period_samples  # noqa: E402

TS = 312.5e-9
STEPS = [(20e-6, -0.6), (70e-6, 0.0), (120e-6, 0.45)]     # start, input in FS
SETTLE = 32
MEAN = 128


def dc_errors(levels, steps=STEPS):
    """Mean code (in FS) of each step against its input, in % FS."""
    errors = []
    for start, level in steps:
        first = int(round(start / TS)) + SETTLE
        window = levels[first:first + MEAN]
        if window.size != MEAN:
            raise spectrum.RecordError(f"step at {start * 1e6:.0f} us is cut short")
        errors.append(100 * (window.mean() / 7.0 - level))
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    table = spectrum.load_codes(folder / "codes.txt")
    _, levels, trim = codes_from_table(table, vdd)
    samples = period_samples(levels)
    errors = dc_errors(samples)
    for (_, level), error in zip(STEPS, errors):
        print(f"dc_error_{'m' if level < 0 else 'p'}{abs(level) * 100:.0f}_pct = {error:.3f}")
    print(f"trim_code = {int(trim[-1])}")
    print(f"dc_error_pct = {max(abs(e) for e in errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spectrum.RecordError, OSError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        sys.exit(1)
