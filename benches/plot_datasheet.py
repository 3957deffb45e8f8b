# ============================================================================
# plot_datasheet.py            datasheet plots from recorded runs
# ============================================================================

import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def levels(folders, out):
    """SNDR against input level from level_sweep runs, one curve a folder."""
    figure, axes = plt.subplots(figsize=(7, 4))
    for folder in folders:
        path = Path(folder) / "levels.txt"
        header = path.read_text().splitlines()[0]
        corner = header.split(" at ")[-1]
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 2:
            raise ValueError(f"{path}: not a two-column table")
        axes.plot(data[:, 0], data[:, 1], marker="o", ms=3, label=f"model, {corner}")
    axes.axhline(78, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 50 kHz (dB)")
    axes.legend()
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def trim(spec, out):
    """Loaded trim codes and time-constant residues over corners and
    samples, from a signoff run's values.csv and trim logs."""
    spec = Path(spec)
    residues = {"rc1_trim": {}, "rc2_trim": {}}
    with open(spec / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] in residues:
                residues[row["row"]][row["where"]] = float(row["value"])
    places = sorted(residues["rc1_trim"], key=lambda w: (CORNERS.index(w.split()[0]), w))
    if not places:
        raise ValueError(f"{spec}/values.csv holds no rc1_trim values")
    codes = []
    for place in places:
        log = spec / "trim" / place.replace(" ", "_") / "command.log"
        match = re.search(r"^code = (\d+)", log.read_text(), re.M)
        if not match:
            raise ValueError(f"{log}: no code line")
        codes.append(int(match.group(1)))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    x = np.arange(len(places))
    top.bar(x, codes, color="tab:grey")
    top.set_ylabel("loaded code")
    bottom.plot(x, [residues["rc1_trim"][p] for p in places], "o", label="rc1")
    bottom.plot(x, [residues["rc2_trim"].get(p, np.nan) for p in places], "s", label="rc2")
    for limit in (-5, 5):
        bottom.axhline(limit, color="grey", ls="--", lw=0.8)
    bottom.set_ylabel("time constant error (%)")
    bottom.set_xticks(x, [p.replace(" sample ", "/") for p in places], rotation=60, fontsize=7)
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) >= 4 and argv[1] == "levels":
        levels(argv[2:-1], argv[-1])
    elif len(argv) == 4 and argv[1] == "trim":
        trim(argv[2], argv[3])
    else:
        print("usage: plot_datasheet.py levels FOLDER... OUT.png | trim SPEC_FOLDER OUT.png",
              file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
