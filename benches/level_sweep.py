# ============================================================================
# level_sweep.py               model SNDR against input level
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import characterise  # noqa: E402
import ngspice_run as ng  # noqa: E402
from loop_model import tone_sndr  # noqa: E402
from model import spectrum  # noqa: E402
from model.modulator import LoopError, Modulator  # noqa: E402

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4.5, -3)


def main():
    modulator = Modulator(characterise.characterise().blocks)
    rows = []
    for level in LEVELS_DBFS:
        _, sndr = tone_sndr(modulator, 10 ** (level / 20))
        name = f"sndr_m{abs(level):g}".replace(".", "_")
        print(f"{name}_db = {sndr:.2f}")
        rows.append((level, sndr))
    folder = Path(ng.signoff_env("SIGNOFF_DIR"))
    np.savetxt(folder / "levels.txt", rows, fmt="%.2f",
               header=f"dBFS SNDR_dB, model at {os.environ.get('SIGNOFF_CORNER', '?')}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimulationError, LoopError, spectrum.RecordError, ValueError) as error:
        print(f"level_sweep: {error}", file=sys.stderr)
        sys.exit(1)
