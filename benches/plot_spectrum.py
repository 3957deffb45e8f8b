# ============================================================================
# plot_spectrum.py             spectrum plot of a sine bench record
# ============================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spectrum  # noqa: E402

SIGNAL_BIN = 5


def main(folder, out):
    record = np.loadtxt(Path(folder) / "record.txt")
    power = spectrum.power_spectrum(record)
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * spectrum.FS / record.size
    sndr = spectrum.sndr_db(record, SIGNAL_BIN)

    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogx(frequency[1:] / 1e3, power_db[1:], lw=0.8)
    axes.axvline(spectrum.BAND / 1e3, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB, Hann-squared, tone at 0 dB)")
    axes.set_title(f"whole circuit, -6 dBFS at 15.6 kHz, tt: SNDR {sndr:.1f} dB in 50 kHz")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_spectrum.py RUN_FOLDER OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, spectrum.RecordError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
