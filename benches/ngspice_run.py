# ============================================================================
# ngspice_run.py               run a deck in the signoff run folder
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)(error|aborted|timestep too small|singular matrix|no convergence"
                   r"|cannot open shared library)")


class SimulationError(RuntimeError):
    pass


def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run through signoff")
    return value


def header_lines():
    """The corner's models and parameters, then the cells of this bench."""
    return [f".include {signoff_env('SIGNOFF_HEADER')}",
            f".include {signoff_env('SIGNOFF_NETLIST')}"]


def run(name, deck, minutes=30):
    """Write deck as NAME.sp in $SIGNOFF_DIR, run it, return its figures."""
    folder = Path(signoff_env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {minutes} min")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)
           and "warning" not in line.lower() and not FIGURE.match(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed: {(bad or ['exit %d' % done.returncode])[0]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [n for n in names if n not in figures]
    if missing:
        raise SimulationError(f"figures missing from the run: {', '.join(missing)}")
    return [figures[n] for n in names]
