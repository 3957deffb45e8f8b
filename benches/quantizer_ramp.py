# ============================================================================
# quantizer_ramp.py            quantizer switching points against the ladder
# ============================================================================
# The adder output is stepped slowly through a narrow window around every
# threshold, and around both calibration taps with the middle comparator on
# them. Near its threshold a comparator can read one step high and then low
# again, so each switching point is the middle of the band between the first
# level read high and the last read low, and its error counts the band's
# half width too.
#
# A short second run checks the order of the comparator phases at every
# strobe and scans every node for the worst excursion past either rail, since
# a junction driven forward costs the solver iterations.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402

TS = 312.5e-9
UNIT = 0.9 / 14                   # 64.29 mV differential at the adder
CAL_TAP = 2 * 0.1545 / UNIT       # calibration taps, 4.81 units
HALF_WIDTH = 0.25                 # window each side of a threshold, units
STEPS = 40                        # levels a window
LEAD = 4                          # idle cycles before the first window

# (comparator, threshold in units, tap select)
WINDOWS = [(i, 2 * i - 6, "none") for i in range(7)]
WINDOWS += [(3, CAL_TAP, "p"), (3, -CAL_TAP, "n")]


def schedule():
    """Level of every cycle and the tap select of every cycle."""
    levels = [0.0] * LEAD
    taps = ["none"] * LEAD
    for _, threshold, tap in WINDOWS:
        ramp = np.linspace(threshold - HALF_WIDTH, threshold + HALF_WIDTH, STEPS)
        levels += list(ramp)
        taps += [tap] * STEPS
    return np.array(levels), taps


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def level_points(levels, sign):
    points = [(0.0, 0.9)]
    for k, level in enumerate(levels):
        start = k * TS + 80e-9
        value = 0.9 + sign * level * UNIT / 2
        points += [(start, points[-1][1]), (start + 1e-9, value)]
    return points


def tap_points(taps, which, vdd):
    points = [(0.0, 0.0)]
    for k, tap in enumerate(taps):
        start = k * TS + 80e-9
        value = vdd if tap == which else 0.0
        points += [(start, points[-1][1]), (start + 1e-9, value)]
    return points


def deck(levels, taps, root, vdd):
    stop = (len(levels) + 1) * TS
    samples = [(k + 1) * TS + 150e-9 for k in range(len(levels))]
    lines = [
        "rudder-sigma quantizer threshold ramp",
        *ng.header_lines(),
        f".include {root}/ip/quantizer.spice",
        ".option num_threads=1 method=trap bypass=1 trtol=10",
        "vdd   vdd   0 {vdd}",
        "vrp   vrefp 0 {vrefp}",
        "vrn   vrefn 0 {vrefn}",
        *[f"iib{i} ib{i} 0 1u" for i in range(7)],
        "vclk  clk   0 pulse(0 {vdd} 156.25n 0.5n 0.5n 155.75n 312.5n)",
        "xclk  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck clockgen",
        f"vyp   ysp   0 pwl({pwl(level_points(levels, +1))})",
        f"vyn   ysn   0 pwl({pwl(level_points(levels, -1))})",
        "* adder output impedance",
        "ryp   ysp   yp 2k",
        "ryn   ysn   yn 2k",
        f"vtp   tap_p 0 pwl({pwl(tap_points(taps, 'p', vdd))})",
        f"vtn   tap_n 0 pwl({pwl(tap_points(taps, 'n', vdd))})",
        "xq vdd 0 vrefp vrefn tap_p tap_n yp yn p1 p1b p1e p2 p2b p2e ret",
        "+  ib0 ib1 ib2 ib3 ib4 ib5 ib6 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 quantizer",
        "* DAC gates and wire on each output",
        *[f"ct{i} t{i} 0 50f" for i in range(7)],
        ".control",
        "save " + " ".join(f"v(t{i})" for i in range(7)),
        f"tran 10n {stop:.6e} 0 10n",
        *[f"meas tran q{i}_{k} find v(t{i}) at={t:.6e}"
          for k, t in enumerate(samples) for i in range(7)],
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


# adder output levels of the phase run, units: between thresholds and near them
PHASE_LEVELS = [1.0, -1.0, 0.05, -0.05, 6.5, -6.5, 3.0, -5.0, 2.05, -3.95, 7.0, 0.0]


def clocked_quantizer(points):
    """Supplies, bias, the clock generator on a 50 Ohm clock and the
    quantizer, its adder output following points (time, yp) through 2 kOhm
    a side and its taps at VSS."""
    return [
        "vdd   vdd   0 {vdd}",
        "vrp   vrefp 0 {vrefp}",
        "vrn   vrefn 0 {vrefn}",
        *[f"iib{i} ib{i} 0 1u" for i in range(7)],
        "vclk  clks  0 pulse(0 {vdd} 156.25n 0.5n 0.5n 155.75n 312.5n)",
        "rclk  clks  clk 50",
        "xclk  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck clockgen",
        f"vyp   ysp   0 pwl({pwl(points)})",
        f"vyn   ysn   0 pwl({pwl([(t, 2 * 0.9 - v) for t, v in points])})",
        "ryp   ysp   yp 2k",
        "ryn   ysn   yn 2k",
        "xq vdd 0 vrefp vrefn 0 0 yp yn p1 p1b p1e p2 p2b p2e ret",
        "+  ib0 ib1 ib2 ib3 ib4 ib5 ib6 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 quantizer"]


def phase_deck(root, vdd, folder):
    points = level_points(PHASE_LEVELS, +1)
    stop = (len(PHASE_LEVELS) + 1) * TS
    return "\n".join([
        "rudder-sigma comparator phase order and node scan",
        *ng.header_lines(),
        f".include {root}/ip/quantizer.spice",
        ".option num_threads=1 method=trap bypass=1",
        *clocked_quantizer(points),
        *[f"ct{i} t{i} 0 50f" for i in range(7)],
        ".control",
        f"tran 10n {stop:.6e} 0 10n",
        f"write {folder}/quantizer_phase.raw",
        'echo "phase_done = 1"',
        ".endc",
        ".end",
        ""])


def read_raw(path):
    """Vectors of an ngspice binary raw file, by name."""
    with open(path, "rb") as raw:
        names, count, points = [], 0, 0
        while True:
            line = raw.readline().decode(errors="replace")
            if not line:
                raise ng.SimulationError(f"{path}: no binary data")
            if line.startswith("No. Variables"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables"):
                names = [raw.readline().decode().split()[1] for _ in range(count)]
            elif line.startswith("Binary"):
                data = np.frombuffer(raw.read(8 * count * points), dtype=np.float64)
                data = data.reshape(points, count)
                return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, wave, level, rising):
    above = wave >= level
    edges = np.where(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return np.array([time[k] + (time[k + 1] - time[k]) * (level - wave[k]) / (wave[k + 1] - wave[k])
                     for k in edges])


def phase_figures(vectors, vdd):
    """Worst phase margins over the strobes of the run, in ns, and the worst
    excursion of any node past VSS or VDD after the first period, in V."""
    time = vectors["time"]
    half = vdd / 2

    def edges(name, rising):
        return crossings(time, vectors[f"v({name})"], half, rising)

    def margin(early, late):
        """Smallest delay from each edge of early to the nearest edge of late,
        negative where late comes first."""
        gaps = [(late - t)[np.argmin(abs(late - t))] for t in early[early > TS] if len(late)]
        if not gaps:
            raise ng.SimulationError("phase run: an edge is missing")
        return 1e9 * min(gaps)

    # auto-zero on p1e, hold on p2e, input switches on p1 and p2, strobe on p2b
    hold_open = edges("p2e", False)
    strobe_rise, strobe_fall = edges("p2b", True), edges("p2b", False)
    figures = {
        "strobe_after_hold_ns": margin(hold_open, strobe_rise),
        "inputs_after_hold_ns": margin(hold_open, edges("p2", False)),
        "taps_after_autozero_ns": margin(edges("p1e", False), edges("p1", False)),
        "ret_after_strobe_ns": margin(strobe_rise, edges("ret", True)),
        "strobe_fall_after_ret_ns": margin(edges("ret", False), strobe_fall),
    }
    settled = time > TS
    worst, where = 0.0, ""
    for name, wave in vectors.items():
        if not name.startswith("v("):
            continue
        past = max(-wave[settled].min(), wave[settled].max() - vdd)
        if past > worst:
            worst, where = past, name
    figures["node_excursion_v"] = worst
    return figures, where


def switching_points(levels, bits, windows=WINDOWS):
    """Switching point of each window's comparator, in units: the middle of
    the band between the first level read high and the last read low, and
    the width of that band."""
    points = []
    start = LEAD
    for comparator, threshold, _ in windows:
        ramp = levels[start:start + STEPS]
        read = bits[start:start + STEPS, comparator]
        start += STEPS
        if read.all() or not read.any() or read[0] or not read[-1]:
            raise ng.SimulationError(
                f"comparator {comparator} did not switch within {HALF_WIDTH} units of {threshold:.2f}")
        first_high = int(np.argmax(read))
        last_low = len(read) - 1 - int(np.argmax(~read[::-1]))
        low, high = sorted((ramp[first_high], ramp[last_low]))
        points.append((comparator, threshold, (low + high) / 2, high - low))
    return points


def main():
    root = Path(__file__).resolve().parent.parent
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    levels, taps = schedule()
    figures = ng.run("quantizer_ramp", deck(levels, taps, root, vdd))
    bits = np.zeros((len(levels), 7), dtype=bool)
    for k in range(len(levels)):
        for i in range(7):
            bits[k, i] = ng.need(figures, f"q{i}_{k}")[0] > vdd / 2
    worst = 0.0
    widest = 0.0
    for comparator, threshold, point, band in switching_points(levels, bits):
        error = point - threshold
        name = f"c{comparator}_{'m' if threshold < 0 else 'p'}{abs(threshold):.1f}".replace(".", "_")
        print(f"{name}_error_units = {error:.4f}")
        worst = max(worst, abs(error) + band / 2)
        widest = max(widest, band)
    print(f"band_units = {widest:.4f}")
    print(f"threshold_error_units = {worst:.4f}")

    folder = Path(ng.signoff_env("SIGNOFF_DIR"))
    ng.need(ng.run("quantizer_phase", phase_deck(root, vdd, folder)), "phase_done")
    figures, where = phase_figures(read_raw(folder / "quantizer_phase.raw"), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"worst excursion at {where}")


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"quantizer_ramp: {error}", file=sys.stderr)
        sys.exit(1)
