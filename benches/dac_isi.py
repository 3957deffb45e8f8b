# ============================================================================
# dac_isi.py                   transition error of the quantizer and DAC
# ============================================================================
# The clock generator, the quantizer and the DAC on transistors, the adder
# output stepped by ideal sources to a seeded random code each period, each
# T output loaded by a kit buffer, and the DAC outputs held at VCM by ideal
# sources, as int1's virtual ground holds them. The charge of each period
# is fitted to the codes and to each element's signed and unsigned change.
# Per element this gives the delay of its charge against the mean of all
# elements, and the part that follows |change| whichever the direction, as
# times. A thermometer DAC without rotation turns both into distortion: the
# delays follow which element switches, so the code, and the second term
# follows |code change|. The bench prints their spread and largest value,
# and the SNDR that the ideal loop model loses at -6 dBFS when its DAC
# carries them.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(1, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
from model import loop, spectrum  # noqa: E402
from quantizer_ramp import clocked_quantizer  # noqa: E402

TS = 312.5e-9
UNIT = 0.9 / 14                   # 64.29 mV differential at the adder
PERIODS = 160
LEAD = 4
SEED = 4242                       # the code sequence, fixed for every corner
STEP = 2e-9                       # time step of the saved currents
LAGS = 5


def codes():
    rng = np.random.default_rng(SEED)
    return np.concatenate([np.full(LEAD, 4), rng.integers(0, 8, PERIODS)])


def level_points(sequence):
    """yp of each period's code, set 80 ns into the period."""
    points = [(0.0, 0.9)]
    for k, code in enumerate(sequence):
        start = k * TS + 80e-9
        value = 0.9 + (2 * code - 7) * UNIT / 2
        points += [(start, points[-1][1]), (start + 1e-9, value)]
    return points


# reltol ten times tighter than the whole-circuit runs', no bypass, and
# steps of 2 ns at most, for charges read to a small part of a picosecond's
NUMERICS = (".option num_threads=1 method=trap bypass=0 reltol=1e-4", f"{STEP} {{stop}} 0 {STEP}")


def deck(sequence, root, folder, numerics=NUMERICS, table="dac_isi.txt", linearize=True):
    """numerics: the option line and the tran arguments, {stop} in them."""
    stop = (len(sequence) + 1) * TS
    options, tran = numerics
    return "\n".join([
        "rudder-sigma quantizer and DAC transition charge",
        *ng.header_lines(),
        f".include {root}/ip/quantizer.spice",
        options,
        *clocked_quantizer(level_points(sequence)),
        "xdac vdd 0 vrefp vrefn t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 0 0 outp outn dac",
        "* the adder's switch gates on both outputs, a kit buffer on each T pin",
        *[f"ct{i} t{i} 0 4f" for i in range(7)],
        *[f"ctb{i} tb{i} 0 4f" for i in range(7)],
        *[f"xl{i} t{i} 0 0 vdd vdd l{i} sky130_fd_sc_hd__buf_2" for i in range(7)],
        "vop   outp  0 {vcm}",
        "von   outn  0 {vcm}",
        ".control",
        "save i(vop) i(von) " + " ".join(f"v(t{i})" for i in range(7)),
        "tran " + tran.format(stop=f"{stop:.6e}"),
        *(["linearize i(vop) i(von) " + " ".join(f"v(t{i})" for i in range(7))] if linearize else []),
        f"wrdata {folder}/{table} i(vop) i(von) " + " ".join(f"v(t{i})" for i in range(7)),
        'echo "isi_done = 1"',
        ".endc",
        ".end",
        ""])


def main():
    folder = Path(ng.signoff_env("SIGNOFF_DIR"))
    root = Path(__file__).resolve().parent.parent
    sequence = codes()
    ng.run("dac_isi", deck(sequence, root, folder), minutes=40)
    report(np.loadtxt(folder / "dac_isi.txt"), float(ng.signoff_env("SIGNOFF_VDD")))


def element_fit(table, vdd):
    """Per element: the delay of its charge against the mean of all, and the
    part of its charge that follows |change|, both as times in s."""
    time, current = table[:, 0], table[:, 1] - table[:, 3]
    states = (table[:, 5::2] > vdd / 2).astype(float)
    periods = int(time[-1] / TS)
    # T changes about 15 ns into a period and the DAC lines settle over
    # about 100 ns, so the states of period k are read 150 ns into it, and
    # the window of period k runs from 150 ns before it starts to the same
    # point of the next: it holds the one transition from period k - 1 to
    # k. The charge spills into later windows, so the fit takes the code of
    # the last LAGS periods and the changes of the last two transitions.
    held = np.array([states[np.argmin(np.abs(time - (k * TS + 150e-9)))] for k in range(periods)])
    code = held.sum(axis=1)
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charges, rows = [], []
    for k in range(LEAD + LAGS + 2, periods - 1):
        start = k * TS - 150e-9
        charges.append(np.interp(start + TS, time, total) - np.interp(start, time, total))
        now, last = held[k] - held[k - 1], held[k - 1] - held[k - 2]
        rows.append([code[k - lag] for lag in range(LAGS + 1)]
                    + [*now, *np.abs(now), *last, *np.abs(last), 1.0])
    design = np.array(rows)
    fit, *_ = np.linalg.lstsq(design, np.array(charges), rcond=None)
    residue = np.array(charges) - design @ fit
    scale = TS / fit[:LAGS + 1].sum()           # charge of one code over a period
    n = LAGS + 1
    delay = (fit[n:n + 7] + fit[n + 14:n + 21]) * scale
    even = (fit[n + 7:n + 14] + fit[n + 21:n + 28]) * scale
    return delay - delay.mean(), even, np.std(residue) * abs(scale)


def model_sndr(delay, even, length=16384, signal_bin=64):
    """SNDR of the ideal loop model at -6 dBFS with and without the
    elements' transition errors added to its DAC."""
    u = loop.coherent_tone(length, signal_bin, 0.5, record=length, settle=500)
    d = loop.simulate(u)[500:]
    states = (np.round((d * 7 + 7) / 2)[:, None] > np.arange(7)[None, :]).astype(float)
    change = np.diff(np.vstack([states[:1], states]), axis=0)
    error = 2 / 7 / TS * (change @ delay + np.abs(change) @ even)
    return spectrum.sndr_db(d, signal_bin), spectrum.sndr_db(d - error, signal_bin)


def report(table, vdd):
    delay, even, residue = element_fit(table, vdd)
    clean, with_errors = model_sndr(delay, even)
    print(f"element_delay_spread_ps = {(delay.max() - delay.min()) * 1e12:.1f}")
    print(f"even_error_ps = {np.max(np.abs(even)) * 1e12:.1f}")
    print(f"fit_residue_ps = {residue * 1e12:.1f}")
    print(f"model_sndr_loss_db = {clean - with_errors:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ng.SimulationError, OSError, ValueError) as error:
        print(f"dac_isi: {error}", file=sys.stderr)
        sys.exit(1)
