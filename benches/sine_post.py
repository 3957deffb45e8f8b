# ============================================================================
# sine_post.py                 SNDR of the sine bench's codes
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spectrum  # noqa: E402
from codes import codes_from_table, period_samples  # noqa: E402

RECORD = 1024
SIGNAL_BIN = 5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    table = spectrum.load_codes(folder / "codes.txt")
    _, levels, trim = codes_from_table(table, vdd)
    samples = period_samples(levels)
    if samples.size < RECORD:
        raise spectrum.RecordError(f"only {samples.size} samples, {RECORD} needed")
    record = samples[-RECORD:] / 7.0
    np.savetxt(folder / "record.txt", record, fmt="%.6f")
    print(f"trim_code = {int(trim[-1])}")
    print(f"sndr_db = {spectrum.sndr_db(record, SIGNAL_BIN):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spectrum.RecordError, OSError) as error:
        print(f"sine_post: {error}", file=sys.stderr)
        sys.exit(1)
