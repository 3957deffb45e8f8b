# ============================================================================
# top.py                       whole circuit at DC against its model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import characterise  # noqa: E402
import ngspice_run as ng  # noqa: E402
from codes import codes_from_table, period_samples  # noqa: E402
from model import spectrum  # noqa: E402
from model.modulator import LoopError, Modulator  # noqa: E402

TS = 312.5e-9
RESET_RELEASE = 2e-6               # rstn rises in top.sp
STEPS = [(20e-6, -0.6), (70e-6, 0.0), (120e-6, 0.45)]     # start, input in FS
SETTLE = 32
MEAN = 128
LEVELS = 7
MINUTES = 75


def top_deck(root):
    """benches/top.sp with the corner's header after its title."""
    title, *body = (root / "benches" / "top.sp").read_text().splitlines()
    return "\n".join([title, *ng.header_lines(), *body, ""]).replace("$ROOT", str(root))


# ----------------------------------------------------------------------------
# DC transfer and agreement
# ----------------------------------------------------------------------------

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


def quiet(found):
    """The transistor record has no device noise and an ideal clock, so the
    model it is held against runs without either."""
    return found.changed(noise=0.0, noise_int2=0.0, noise_adder=0.0, jitter=0.0)


def first_period(cycles):
    """The first conversion period, after ready rises cycles periods from
    the reset release."""
    return int(math.ceil(RESET_RELEASE / TS + cycles - 1e-6))


def model_levels(found, length, steps=STEPS, first=None):
    """Levels of the model over a record of the top bench, from its release
    state at the first conversion period, by default the first step's."""
    if first is None:
        first = int(round(steps[0][0] / TS))
    u = np.zeros(length - first)
    for start, level in steps:
        u[max(int(round(start / TS)) - first, 0):] = level
    modulator = Modulator(found)
    run = modulator.run(u, modulator.release_state())
    levels = np.full(length, np.nan)
    levels[first:] = run.levels * LEVELS
    return levels


def model_errors(levels, found, steps=STEPS, settle=SETTLE, mean=MEAN, first=None):
    """|model mean - transistor mean| of each step, in % FS."""
    model = model_levels(found, len(levels), steps, first)
    return [abs(m - t) for m, t in zip(dc_errors(model, steps, settle, mean),
                                       dc_errors(levels, steps, settle, mean))]


def report(table, vdd, blocks_at, first=None):
    """Figures of a codes table, with blocks_at(code) giving the model's
    blocks at the loaded code and the model started at period first."""
    _, levels, trim = codes_from_table(table, vdd)
    samples = period_samples(levels)
    errors = dc_errors(samples)
    for (_, level), error in zip(STEPS, errors):
        print(f"dc_error_{'m' if level < 0 else 'p'}{abs(level) * 100:.0f}_pct = {error:.3f}")
    code = int(trim[-1])
    print(f"trim_code = {code}")
    print(f"dc_error_pct = {max(abs(e) for e in errors):.3f}")
    errors = model_errors(samples, quiet(blocks_at(code)), first=first)
    print(f"model_error_pct = {max(errors):.3f}")


def main():
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    folder = Path(ng.signoff_env("SIGNOFF_DIR"))
    figures = ng.run("top", top_deck(ROOT), minutes=MINUTES)
    cycles, power = ng.need(figures, "cal_cycles", "power_mw")
    print(f"cal_cycles = {cycles:.6g}")
    print(f"power_mw = {power:.6g}")
    characterised = []

    def blocks_at(code):
        characterised.append(characterise.characterise(code))
        return characterised[-1].blocks

    report(spectrum.load_codes(folder / "codes.txt"), vdd, blocks_at, first_period(cycles))
    for name, text in characterised[-1].figures.items():
        if name != "code":
            print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimulationError, LoopError, spectrum.RecordError, OSError, ValueError) as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
