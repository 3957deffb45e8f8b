# ============================================================================
# edge_numerics.py             DAC charge of the harmonic runs' numerics
# ============================================================================
# The clock generator, the quantizer and the DAC of dac_isi.py, driven by
# the codes of the ideal loop model for the harmonic row's tone (-6 dBFS,
# 12.5 kHz), run at three settings: dac_isi's numerics, which resolve each
# DAC driver edge in time; the numerics of benches/harmonics.sp; and trtol
# 7 with device bypass, the setting of the other long runs. Each period's DAC
# charge is integrated over the run's own time points, as int1's capacitor
# integrates it, and the difference from dac_isi's numerics is read in
# band against the tone. The harmonic row rests on that difference.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(1, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
from dac_isi import LAGS, LEAD, NUMERICS, TS, deck  # noqa: E402
from model import loop, spectrum  # noqa: E402

LENGTH = 512                      # periods scored
SIGNAL_BIN = 2                    # 12.5 kHz in 512 periods of 3.2 MHz
AMPLITUDE = 0.5                   # -6 dBFS
SETTLE = 200                      # model periods dropped before the codes
WINDOW = 150e-9                   # a period's charge window starts this early
HARMONIC_LOBE = 1                 # bins each side, as harmonics.py reads them
MINUTES = 120                     # wall minutes a run; the resolved run is the longest

# name: (option line, tran arguments); the harmonic deck's logic sets trtol
# to 1, and these decks, without logic, set it themselves
SETTINGS = {
    "resolved": NUMERICS,
    "harmonic": (".option num_threads=1 method=trap bypass=0 klu trtol=1", "78.125n {stop} 0 20n"),
    "trtol7": (".option num_threads=1 method=trap bypass=1 klu trtol=7", "78.125n {stop} 0 20n"),
}


def codes():
    """The ideal loop's codes for the tone, 0 to 7, after LEAD mid codes."""
    u = loop.coherent_tone(LENGTH + LAGS + 2, SIGNAL_BIN, AMPLITUDE, record=LENGTH, settle=SETTLE)
    d = loop.simulate(u)[SETTLE:]
    return np.concatenate([np.full(LEAD, 4), np.round((d * 7 + 7) / 2).astype(int)])


def period_charges(table, vdd):
    """Charge of each period's window, trapezoidal over the run's points,
    and the code that the quantizer held in that period."""
    time, current = table[:, 0], table[:, 1] - table[:, 3]
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    states = table[:, 5::2] > vdd / 2
    periods = int(time[-1] / TS)
    # as in dac_isi.py: T settles about 15 ns into a period, and a window
    # holds the one transition into its period
    held = np.array([states[np.argmin(np.abs(time - (k * TS + WINDOW)))].sum()
                     for k in range(periods)])
    starts = np.arange(periods - 1) * TS - WINDOW
    charges = np.interp(starts + TS, time, total) - np.interp(starts, time, total)
    return charges, held[:-1]


def unit_charge(charges, held):
    """Charge of one code over a period: the sum of the code's weights over
    the periods its charge spills into."""
    first = LEAD + LAGS
    rows = [[held[k - lag] for lag in range(LAGS + 1)] + [1.0] for k in range(first, len(held))]
    fit, *_ = np.linalg.lstsq(np.array(rows, float), charges[first:], rcond=None)
    return fit[:LAGS + 1].sum()


def inband_dbc(error):
    """Power of error in the band above the DC bins, against the tone,
    both under the same window; error is in full-scale units."""
    band = int(np.floor(spectrum.BAND / spectrum.FS * error.size))
    power = spectrum.power_spectrum(error)
    return 10 * np.log10(power[spectrum.DC_BINS + 1:band + 1].sum() / tone_power())


def tone_power():
    n = np.arange(LENGTH)
    return spectrum.power_spectrum(AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN * n / LENGTH)).sum()


def main():
    folder = Path(ng.signoff_env("SIGNOFF_DIR"))
    root = Path(__file__).resolve().parent.parent
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    sequence = codes()

    def run(name):
        text = deck(sequence, root, folder, SETTINGS[name], f"edge_{name}.txt", linearize=False)
        ng.run(f"edge_{name}", text, minutes=MINUTES)
        return period_charges(np.loadtxt(folder / f"edge_{name}.txt"), vdd)

    with ThreadPoolExecutor(max_workers=len(SETTINGS)) as pool:
        runs = dict(zip(SETTINGS, pool.map(run, SETTINGS)))
    charges, held = runs["resolved"]
    if held.size < LENGTH + LEAD + LAGS:
        raise ValueError(f"only {held.size} periods, {LENGTH + LEAD + LAGS} needed")
    scored = slice(held.size - LENGTH, held.size)
    # a code step moves the differential output 2/7 of full scale
    full_scale = 3.5 * unit_charge(charges, held)
    for name in ("harmonic", "trtol7"):
        other, other_held = runs[name]
        # period 0 ends before the first decision
        if not np.array_equal(other_held[1:], held[1:]):
            raise ValueError(f"{name}: the quantizer's codes differ from the resolved run's")
        error = (other - charges)[scored] / full_scale
        power = spectrum.power_spectrum(error)
        third = power[np.abs(np.arange(power.size) - 3 * SIGNAL_BIN) <= HARMONIC_LOBE].sum()
        print(f"{name}_charge_error_dbc = {inband_dbc(error):.1f}")
        print(f"{name}_charge_hd3_dbc = {10 * np.log10(third / tone_power()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimulationError, OSError, ValueError) as error:
        print(f"edge_numerics: {error}", file=sys.stderr)
        sys.exit(1)
