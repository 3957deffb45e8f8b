# ============================================================================
# logic.py                     calibration logic bench and reset test in Icarus
# ============================================================================

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rs_cal.sv"
BENCHES = {
    "failures": ROOT / "rtl" / "rs_cal_tb.sv",
    "reset_unknowns": ROOT / "rtl" / "rs_cal_reset_tb.sv",
}


class BenchError(RuntimeError):
    pass


def run_bench(bench, figure, folder):
    image = Path(folder) / f"{bench.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name} does not compile: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    values = re.findall(rf"^{figure} = (\d+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(values) != 1:
        raise BenchError(f"{bench.name} ended without one '{figure} = N' line")
    for line in done.stdout.splitlines():
        if line.startswith(("FAIL", "unknown")):
            print(line, file=sys.stderr)
    return int(values[0])


def main():
    with tempfile.TemporaryDirectory() as folder:
        for figure, bench in BENCHES.items():
            print(f"{figure} = {run_bench(bench, figure, folder)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
