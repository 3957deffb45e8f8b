# ============================================================================
# top_post.py                  DC transfer of the top bench's codes
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(1, str(Path(__file__).resolve().parent))
from model import blocks, spectrum  # noqa: E402
from model.modulator import Modulator  # noqa: E402
from codes import codes_from_table, period_samples  # noqa: E402

TS = 312.5e-9
STEPS = [(20e-6, -0.6), (70e-6, 0.0), (120e-6, 0.45)]     # start, input in FS
SETTLE = 32
MEAN = 128
LEVELS = 7


def dc_errors(levels, steps=STEPS, settle=SETTLE, mean=MEAN):
    """Mean code (in FS) of each step against its input, in % FS."""
    errors = []
    for start, level in steps:
        first = int(round(start / TS)) + settle
        window = levels[first:first + mean]
        if window.size != mean:
            raise spectrum.RecordError(f"step at {start * 1e6:.0f} us is cut short")
        if not np.all(np.isfinite(window)):
            raise spectrum.RecordError(f"step at {start * 1e6:.0f} us holds non-finite levels")
        errors.append(100 * (window.mean() / LEVELS - level))
    return errors


def calibrated_blocks(code):
    """Drawn blocks at the loaded code, with both integrators' RC scaled by
    the corner factor that puts that code on nominal. The post script runs
    no block simulation, so the corner is inferred from the code: drawn
    values alone put int1 at 0.7 of nominal at slow-hot code 4."""
    drawn = blocks.as_built(code)
    corner = blocks.TAU1 / (blocks.R_IN * drawn.c1)
    return drawn.changed(c1=drawn.c1 * corner, tau2=drawn.tau2 * corner)


def model_levels(code, length, steps=STEPS):
    """Levels of the model at the loaded code, over a record of the top
    bench. Calibration ends within a few periods of the first step, so the
    model starts there from its release state."""
    first = int(round(steps[0][0] / TS))
    u = np.zeros(length - first)
    for start, level in steps:
        u[int(round(start / TS)) - first:] = level
    modulator = Modulator(calibrated_blocks(code))
    run = modulator.run(u, modulator.release_state())
    levels = np.full(length, np.nan)
    levels[first:] = run.levels * LEVELS
    return levels


def model_errors(levels, code, steps=STEPS, settle=SETTLE, mean=MEAN):
    """|model mean - transistor mean| of each step, in % FS."""
    model = model_levels(code, len(levels), steps)
    return [abs(m - t) for m, t in zip(dc_errors(model, steps, settle, mean),
                                       dc_errors(levels, steps, settle, mean))]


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
    print(f"model_error_pct = {max(model_errors(samples, int(trim[-1]))):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spectrum.RecordError, OSError, ValueError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        sys.exit(1)
