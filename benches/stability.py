# ============================================================================
# stability.py                 loop gains of int1, int2 and the adder
# ============================================================================
# Runs the three loop-gain decks at this corner and prints their figures.
# Each row takes the worst of its block's cases: conversion and reset at the
# lowest and highest trim codes for the integrators, the transfer phase for
# the adder.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402

DECKS = ["stability_int1", "stability_int2", "stability_adder"]
ROWS = ["pm_int1_dm_deg", "pm_int1_cm_deg", "pm_int2_dm_deg", "pm_int2_cm_deg",
        "pm_adder_dm_deg", "pm_adder_cm_deg"]


def command_deck(path, root):
    """The plain deck with the corner's header in place of the tool's."""
    title, *body = path.read_text().splitlines()
    text = "\n".join([title, *ng.header_lines(), *body, ""])
    return text.replace("$ROOT", str(root))


def main():
    root = Path(__file__).resolve().parent.parent
    figures = {}
    for name in DECKS:
        figures.update(ng.run(name, command_deck(root / "benches" / f"{name}.sp", root)))
    for name, value in sorted(figures.items()):
        if name not in ROWS:
            print(f"{name} = {value:.4g}")
    for name, value in zip(ROWS, ng.need(figures, *ROWS)):
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
