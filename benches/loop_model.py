# ============================================================================
# loop_model.py                block parameters into the loop model, SNDR
# ============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import characterise  # noqa: E402
import ngspice_run as ng  # noqa: E402
from model import blocks, loop, spectrum  # noqa: E402
from model.modulator import OVERLOAD_UNITS, UNITS, LoopError, Modulator  # noqa: E402

RECORD = 2 ** 15
SIGNAL_BIN = 161                   # 15.7 kHz, odd so that the codes do not repeat
SETTLE = 512
OVERLOAD_LENGTH = 4096
OVERLOAD_DBFS = -3.0
DC_STEPS = 8                       # bisection of the DC range to 1/256 FS


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def bounded(name, run):
    """After its start, the second half of a bounded run keeps the quantizer
    out of overload and every block off its limit."""
    half = run.y.size // 2
    peak = float(np.abs(run.y[half:]).max() * UNITS)
    clipped = int(run.clipped[half:].sum())
    if not np.all(np.isfinite(run.y)) or peak > OVERLOAD_UNITS:
        return f"{name}: quantizer input still reaches {peak:.1f} units in the second half"
    if clipped:
        return f"{name}: a block sits at its limit in {clipped} periods of the second half"
    return None


def holds_dc(modulator, level):
    """A DC input of either sign from the release state keeps the loop bounded."""
    for sign in (1, -1):
        try:
            run = modulator.run(np.full(OVERLOAD_LENGTH, sign * level), modulator.release_state())
        except LoopError:
            return False
        if bounded("dc", run):
            return False
    return True


def dc_bounded(modulator, steps=DC_STEPS):
    """Largest DC input, in FS, that the loop holds from the release state."""
    low, high = 0.0, 1.0
    for _ in range(steps):
        middle = (low + high) / 2
        if holds_dc(modulator, middle):
            low = middle
        else:
            high = middle
    return low


def tone_sndr(modulator, amplitude):
    """Run and SNDR of a coherent tone of amplitude (FS) after settling."""
    u = loop.coherent_tone(RECORD, SIGNAL_BIN, amplitude, record=RECORD, settle=SETTLE)
    run = modulator.run(u)
    return run, spectrum.sndr_db(run.levels[SETTLE:], SIGNAL_BIN)


def main():
    found = characterise.characterise()
    k = blocks.coefficients(found.blocks)
    modulator = Modulator(found.blocks)

    for name, text in found.figures.items():
        print(f"{name} = {text}")
    print(f"c1k1 = {k.c1k1:.4f}")
    print(f"c2k1k2 = {k.c2k1k2:.4f}")
    print(f"resonator = {k.resonator:.5f}")
    print(f"dc_gain = {k.dc_gain:.5f}")
    print(f"pole_radius = {modulator.pole_radius():.4f}")
    print(f"ntf_gain = {modulator.ntf_gain():.3f}")

    # -6 dBFS tone, coherent in the record
    tone, sndr = tone_sndr(modulator, 0.5)
    print(f"sndr_db = {sndr:.2f}")
    print(f"peak_tone_units = {tone.peak_units:.2f}")

    # -3 dBFS from reset and from the calibration release, the tone's peak
    # applied at the first period
    amplitude = 10 ** (OVERLOAD_DBFS / 20)
    n = np.arange(OVERLOAD_LENGTH)
    u = amplitude * np.cos(2 * np.pi * SIGNAL_BIN * n / RECORD)
    reset = modulator.run(u)
    release = modulator.run(u, modulator.release_state())
    print(f"peak_reset_units = {reset.peak_units:.2f}")
    print(f"peak_release_units = {release.peak_units:.2f}")

    # DC at the tone's peak from the release, both signs
    dc_plus = modulator.run(np.full(OVERLOAD_LENGTH, amplitude), modulator.release_state())
    dc_minus = modulator.run(np.full(OVERLOAD_LENGTH, -amplitude), modulator.release_state())
    print(f"peak_dc_units = {max(dc_plus.peak_units, dc_minus.peak_units):.2f}")
    print(f"dc_bounded_fs = {dc_bounded(modulator):.4f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in used):.1f}")

    faults = [f for f in (bounded("-6 dBFS tone", tone), bounded("-3 dBFS from reset", reset),
                          bounded("-3 dBFS from release", release),
                          bounded(f"+{amplitude:.3f} FS DC from release", dc_plus),
                          bounded(f"-{amplitude:.3f} FS DC from release", dc_minus)) if f]
    if faults:
        raise LoopError("; ".join(faults))


if __name__ == "__main__":
    try:
        main()
    except (ng.SimulationError, LoopError, spectrum.RecordError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
