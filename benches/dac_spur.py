# ============================================================================
# dac_spur.py                  DAC static spur over element draws
# ============================================================================
# Outside CI (make dac-spur). Each draw gives every resistor of both sides a
# Gaussian error at the given sigma, and the loop model with drawn blocks and
# those element weights converts a -6 dBFS tone. The spur is the largest
# in-band bin outside the tone and DC, against the tone.

import argparse
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, loop, spectrum  # noqa: E402
from model.modulator import Modulator  # noqa: E402

CODE = 20                          # drawn C1 at the nominal time constant
RECORD = 2 ** 15
SIGNAL_BIN = 161                   # 15.7 kHz, harmonics 2 to 3 in band
SETTLE = 512
DRAWS = 200
SIGMAS_PCT = (0.021, 0.022)        # per resistor, schematic and drawn coefficient
LIMIT_DBC = -85.0
SEED_DRAWS = 4099


def element_weights(rng, sigma):
    """Differential element conductance, each side's resistor drawn apart."""
    up = 1 / (1 + sigma * rng.standard_normal(blocks.ELEMENTS))
    down = 1 / (1 + sigma * rng.standard_normal(blocks.ELEMENTS))
    weights = (up + down) / 2
    return tuple(weights / weights.mean())


def spur_dbc(levels):
    power = spectrum.power_spectrum(levels)
    bins = np.arange(power.size)
    band = int(np.floor(spectrum.BAND / spectrum.FS * levels.size))
    lobe_bins = spectrum.SIGNAL_BINS
    tone = np.abs(bins - SIGNAL_BIN) <= lobe_bins
    # A spur's power spreads over the window's main lobe, as the tone's does,
    # so each bin is scored with its lobe and the tone's lobe is kept clear.
    lobe = np.convolve(power, np.ones(2 * lobe_bins + 1), mode="same")
    others = ((bins > spectrum.DC_BINS + lobe_bins) & (bins <= band)
              & (np.abs(bins - SIGNAL_BIN) > 2 * lobe_bins))
    return 10 * np.log10(lobe[others].max() / power[tone].sum())


def one_draw(task):
    sigma, draw = task
    rng = np.random.default_rng([SEED_DRAWS, int(round(sigma * 1e6)), draw])
    weights = element_weights(rng, sigma) if sigma else (1.0,) * blocks.ELEMENTS
    model = Modulator(blocks.as_built(CODE).changed(weights=weights))
    tone = loop.coherent_tone(RECORD, SIGNAL_BIN, 0.5, record=RECORD, settle=SETTLE)
    return spur_dbc(model.run(tone).levels[SETTLE:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.draws < 100:
        sys.exit("a 99th percentile needs at least 100 draws")

    with Pool(args.jobs) as pool:
        floor = pool.map(one_draw, [(0.0, 0)])[0]
        print(f"matched elements: largest in-band bin {floor:.1f} dBc (the method's floor)")
        print(f"{'sigma per resistor':>20} {'draws':>6} {'median':>8} {'99th pct':>9} "
              f"{'worst':>8} {'above limit':>12}")
        for sigma_pct in SIGMAS_PCT:
            spurs = np.array(pool.map(one_draw, [(sigma_pct / 100, d) for d in range(args.draws)]))
            above = int((spurs > LIMIT_DBC).sum())
            print(f"{sigma_pct:>19.3f}% {spurs.size:>6} {np.median(spurs):>8.1f} "
                  f"{np.percentile(spurs, 99):>9.1f} {spurs.max():>8.1f} {above:>12}")


if __name__ == "__main__":
    main()
