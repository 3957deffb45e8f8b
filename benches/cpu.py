# ============================================================================
# cpu.py                       simulation cost a clock cycle, whole circuit
# ============================================================================
# The top bench's start, cut to 20 cycles after reset release, less the same
# run stopped at the release. The cycles are the first calibration trials,
# whose switching costs about as much as conversion. CPU seconds differ
# between hosts, so the long runs are planned on Newton iterations times
# MOSFETs, which every host shares.

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
import netlist_count  # noqa: E402

TS = 312.5e-9
CYCLES = 20
START = 2e-6


def deck(root):
    stop = START + CYCLES * TS
    return "\n".join([
        "rudder-sigma whole circuit, CPU time a cycle",
        *ng.header_lines(),
        f".include {root}/ip/quantizer.spice",
        f".include {root}/ip/rudder_sigma.spice",
        ".option num_threads=1 method=trap bypass=1 klu",
        f'.model rs_cal_logic d_cosim simulation="{root}/build/cosim/rs_cal_cosim.so"',
        "vdd  vdd   0 pwl(0 0 0.5u {vdd})",
        "vcm  vcm   0 {vcm}",
        "vrp  vrefp 0 {vrefp}",
        "vrn  vrefn 0 {vrefn}",
        "iib  0 ibias {ibias}",
        "vclk clks  0 pulse(0 {vdd} 156.25n 0.5n 0.5n 155.75n 312.5n)",
        "rclk clks  clk 50",
        "vrst rstn  0 pwl(0 0 2u 0 2.001u {vdd})",
        "vsp  sp    0 {vcm+0.1}",
        "vsn  sn    0 {vcm-0.1}",
        "rinp sp    vinp 50",
        "rinn sn    vinn 50",
        "x1 vdd 0 vinp vinn vcm vrefp vrefn ibias clk rstn",
        "+  t0 t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 ready rudder_sigma",
        ".control",
        "set xtrtol=7",
        "save v(t3)",
        f"tran 78.125n {START:.6e} 0 20n",
        "rusage totiter",
        'echo "warmup_done = 1"',
        ".endc",
        ".end",
        ""]), stop


ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


def iterations(name):
    """Newton iterations that ngspice's rusage reported in NAME.log."""
    log = (Path(ng.signoff_env("SIGNOFF_DIR")) / f"{name}.log").read_text()
    found = ITERATIONS.findall(log)
    if len(found) != 1:
        raise ng.SimulationError(f"{name}: {len(found)} iteration counts in the log, not one")
    return int(found[0])


def mosfet_count(root):
    paths = [Path(ng.signoff_env("SIGNOFF_NETLIST")), root / "ip/quantizer.spice",
             root / "ip/rudder_sigma.spice"]
    text = "\n".join(path.read_text() for path in paths)
    try:
        return netlist_count.mosfets(text, "rudder_sigma")
    except netlist_count.CountError as error:
        raise ng.SimulationError(f"MOSFET count: {error}")


def main():
    root = Path(__file__).resolve().parent.parent
    warm, stop = deck(root)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ng.need(ng.run("cpu_warmup", warm), "warmup_done")
    middle = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    full = warm.replace(f"tran 78.125n {START:.6e} 0 20n", f"tran 78.125n {stop:.6e} 0 20n")
    ng.need(ng.run("cpu_run", full), "warmup_done")
    after = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    per_cycle = ((after - middle) - (middle - before)) / CYCLES
    newton = (iterations("cpu_run") - iterations("cpu_warmup")) / CYCLES
    devices = mosfet_count(root)
    print(f"cpu_warmup_s = {middle - before:.2f}")
    print(f"cpu_s_per_cycle = {per_cycle:.3f}")
    print(f"iterations_per_cycle = {newton:.1f}")
    print(f"mosfets = {devices}")
    print(f"device_evals_per_cycle_m = {newton * devices / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
