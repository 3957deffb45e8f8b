# ============================================================================
# codes.py                     output and trim codes from wrdata tables
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.spectrum import RecordError  # noqa: E402

ELEMENTS = 7
TRIM_BITS = 6
GRID = 4                 # linearized points per clock period
PHASE = 3                # the point 78 ns after the clock rises on the grid


def codes_from_table(table, vdd):
    """wrdata gives (time, value) pairs: T0..T6 first, then TRIM0..TRIM5.
    Returns the times, the output level (odd, -7..7) and the trim code."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 * (ELEMENTS + TRIM_BITS):
        raise RecordError("codes table lacks columns")
    values = table[:, 1::2]
    bits = values[:, :ELEMENTS] > vdd / 2
    levels = (2 * bits.astype(int) - 1).sum(axis=1)
    trim_bits = values[:, ELEMENTS:ELEMENTS + TRIM_BITS] > vdd / 2
    trim = trim_bits.astype(int) @ (1 << np.arange(TRIM_BITS))
    return table[:, 0], levels, trim


def period_samples(levels, phase=PHASE, grid=GRID):
    """One level a clock period from the linearized grid."""
    return np.asarray(levels)[phase::grid]
