# ============================================================================
# loop_model.py                block parameters into the loop model, SNDR
# ============================================================================

import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import ngspice_run as ng  # noqa: E402
from model import blocks, loop, spectrum  # noqa: E402
from model.modulator import OVERLOAD_UNITS, UNITS, LoopError, Modulator  # noqa: E402

ELEMENTS = blocks.ELEMENTS
TRIM_BITS = 6
SWEEP_CODES = (0, 31, 62)
LINE_FREQUENCY = 300e3             # about 15 degrees of line phase at tt
SLOW = 10e3
FAST = 1e6
JITTER = 20e-12
LIMIT_TARGET = 2.4                 # V differential, past both rails
MAX_SWING = 1.0                    # V a side, above the rails at every corner
ADDER_HOLD = 10                    # periods for the adder's common mode
ADDER_RAMP = 5
ADDER_V1 = 0.3

RECORD = 2 ** 15
SIGNAL_BIN = 161                   # 15.7 kHz, odd so that the codes do not repeat
SETTLE = 512
OVERLOAD_LENGTH = 4096
OVERLOAD_DBFS = -3.0
DC_STEPS = 8                       # bisection of the DC range to 1/256 FS


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def supplies():
    return ["vdd  vdd   0 {vdd}",
            "vcm  vcm   0 {vcm}",
            "vrp  vrefp 0 {vrefp}",
            "vrn  vrefn 0 {vrefn}"]


def dac_deck(vdd):
    """Element currents into a virtual ground at VCM, each element stepped
    from down to up alone, then the line admittance with every element up."""
    lines = ["rudder-sigma DAC element currents and line",
             *ng.header_lines(),
             ".option num_threads=1",
             *supplies(),
             *[f"vt{i} t{i} 0 0" for i in range(ELEMENTS)],
             *[f"eb{i} b{i} 0 vdd t{i} 1" for i in range(ELEMENTS)],
             "vfp fp 0 0",
             "vfn fn 0 0",
             "* outputs held at VCM, current read through zero-volt sources",
             "vop op vcm 0",
             "von on vcm 0",
             "xdac vdd 0 vrefp vrefn " + " ".join(f"t{i}" for i in range(ELEMENTS)) + " "
             + " ".join(f"b{i}" for i in range(ELEMENTS)) + " fp fn op on dac",
             ".control"]
    for i in range(ELEMENTS):
        lines += [f"dc vt{i} 0 {vdd} {vdd}",
                  "let step_p = i(vop)[1] - i(vop)[0]",
                  "let step_n = i(von)[1] - i(von)[0]",
                  f'echo "element{i}_p = $&step_p"',
                  f'echo "element{i}_n = $&step_n"']
    lines += [f"alter vt{i} dc = {vdd}" for i in range(ELEMENTS)]
    lines += ["alter @vrn[acmag] = 1",
              f"ac lin 1 {LINE_FREQUENCY} {LINE_FREQUENCY}",
              "let y_re = real(i(vop))",
              "let y_im = imag(i(vop))",
              'echo "line_re = $&y_re"',
              'echo "line_im = $&y_im"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def dac_values(figures, vcm, vrefn):
    """Element conductances (mean of both sides) and the line RC."""
    names = [f"element{i}_{side}" for i in range(ELEMENTS) for side in "pn"]
    steps = np.abs(np.array(ng.need(figures, *names))).reshape(ELEMENTS, 2)
    conductances = steps.mean(axis=1) / (2 * (vcm - vrefn))
    if not np.all(np.isfinite(conductances)) or np.any(conductances <= 0):
        raise ng.SimulationError("DAC element currents are not positive")
    admittance = complex(*ng.need(figures, "line_re", "line_im"))
    tau = blocks.line_tau(-np.angle(admittance), LINE_FREQUENCY)
    return conductances, tau


def int_deck(vdd, code, analyses):
    """int1 and int2 at one code with the loads they see in the loop. int1's
    input and int2's resonator ends run through zero-volt sources, and a
    current source at int1's summing nodes measures its lag."""
    bits = [f"vb{j} trim{j} 0 {vdd if code >> j & 1 else 0}" for j in range(TRIM_BITS)]
    return "\n".join([
        f"rudder-sigma integrators at code {code}",
        *ng.header_lines(),
        ".option num_threads=1",
        *supplies(),
        "iib1 ib1   0 5u",
        "iib2 ib2   0 5u",
        "vlo  lo    0 0",
        "vhi  hi    0 {vdd}",
        *bits,
        "",
        "* input, with a servo on it through 1e12 H that holds v1 at VCM",
        "vid  vs    vd  dc 0 ac 1",
        "evp  sp    vcm vs 0  0.5",
        "evn  sn    vcm vs 0 -0.5",
        "vmp  sp    ip  0",
        "vmn  sn    in  0",
        "rinp ip    vinp 50",
        "rinn in    vinn 50",
        "evd  vd0   0   v1n v1p 1",
        "lvd  vd0   vd  1e12",
        "cvd  vd    0   1",
        "iip  vcm   sump dc 0 ac 0",
        "iin  sumn  vcm  dc 0 ac 0",
        "xint1 vdd 0 ib1 vcm vinp vinn sump sumn v1p v1n lo lo trim0 trim1 trim2 trim3 trim4 trim5 int1",
        "",
        "* int2 driven from v1, with its own servo",
        "eup  u2p   v1p vq 0  0.5",
        "eun  u2n   v1n vq 0 -0.5",
        "evq  vq0   0   v2n v2p 1",
        "lvq  vq0   vq  1e12",
        "cvq  vq    0   1",
        "vrgp rgp   vcm 0",
        "vrgn rgn   vcm 0",
        "xint2 vdd 0 ib2 vcm u2p u2n v2p v2n rgp rgn lo trim0 trim1 trim2 trim3 trim4 trim5 int2",
        "",
        "* loads: DAC at +1 unit, int2's resonator pieces to VCM, adder samplers",
        "xdac vdd 0 vrefp vrefn hi hi hi hi lo lo lo lo lo lo lo hi hi hi lo lo sump sumn dac",
        *[f"xrg{side}{j} {node if j == 0 else f'rg{side}{j}'} {'vcm' if j == 5 else f'rg{side}{j + 1}'}"
          f" 0 sky130_fd_pr__res_high_po w=1.41 l=387.7"
          for side, node in (("p", "sump"), ("n", "sumn")) for j in range(6)],
        "xc1p v1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "xc1n v1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "xc2p v2p vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        "xc2n v2n vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        ".control",
        *analyses,
        ".endc",
        ".end",
        ""])


def sweep_analyses(vdd):
    """Time constants at 10 kHz at each sweep code, as the trim bench reads
    them."""
    lines = []
    for code in SWEEP_CODES:
        lines += [f"alter vb{j} dc = {vdd if code >> j & 1 else 0}" for j in range(TRIM_BITS)]
        lines += [f"ac lin 1 {SLOW} {SLOW}",
                  "let h1 = abs((v(v1p) - v(v1n))/(v(vinp) - v(vinn)))",
                  "let h2 = abs((v(v2p) - v(v2n))/(v(u2p) - v(u2n)))",
                  f"let tau1 = 1/(2*pi*{SLOW}*h1)",
                  f"let tau2 = 1/(2*pi*{SLOW}*h2)",
                  f'echo "tau1_c{code} = $&tau1"',
                  f'echo "tau2_c{code} = $&tau2"',
                  "destroy all"]
    return lines


def code_analyses():
    """At the loaded code: time constants, conductances, OTA1's bandwidth and
    lag, and the input-referred noise over the band."""
    def complex_lines(name, expression, index):
        return [f"let {name} = {expression}",
                f"let {name}_re = real({name}[{index}])",
                f"let {name}_im = imag({name}[{index}])",
                f'echo "{name}_re = $&{name}_re"',
                f'echo "{name}_im = $&{name}_im"']

    return [f"ac dec 2 {SLOW} {FAST}",
            "let f_slow = frequency[0]",
            "let f_fast = frequency[4]",
            'echo "f_slow = $&f_slow"',
            'echo "f_fast = $&f_fast"',
            *complex_lines("h1", "(v(v1p) - v(v1n))/(v(vinp) - v(vinn))", 0),
            *complex_lines("h2", "(v(v2p) - v(v2n))/(v(u2p) - v(u2n))", 0),
            *complex_lines("gin", "(i(vmp) - i(vmn))/(v(vinp) - v(vinn) - v(sump) + v(sumn))", 0),
            *complex_lines("gres", "(i(vrgn) - i(vrgp))/(v(v2p) - v(v2n))", 0),
            *complex_lines("ota", "(v(v1p) - v(v1n))/(v(sump) - v(sumn))", 4),
            "alter @vid[acmag] = 0",
            "alter @iip[acmag] = 1",
            "alter @iin[acmag] = 1",
            f"ac dec 2 {SLOW} {FAST}",
            *complex_lines("z1_slow", "v(v1p) - v(v1n)", 0),
            *complex_lines("z1_fast", "v(v1p) - v(v1n)", 4),
            "alter @vid[acmag] = 1",
            "alter @iip[acmag] = 0",
            "alter @iin[acmag] = 0",
            "noise v(v1p,v1n) vid dec 10 100 50k",
            "* the integrated plot is the current one after the analysis",
            "let vn = inoise_total",
            'echo "noise_v = $&vn"']


def limits_deck(vdd, code):
    """DC output limits. A servo of gain one drives each integrator's input
    with a target less its output, and the target is set past the swing on
    either side."""
    bits = [f"vb{j} trim{j} 0 {vdd if code >> j & 1 else 0}" for j in range(TRIM_BITS)]
    return "\n".join([
        "rudder-sigma integrator output limits",
        *ng.header_lines(),
        ".option num_threads=1",
        *supplies(),
        "iib1 ib1   0 5u",
        "iib2 ib2   0 5u",
        "vlo  lo    0 0",
        "vhi  hi    0 {vdd}",
        *bits,
        "vt   vt    0 0",
        "ev1  v1d   0   v1p v1n 1",
        "ee1  e1    0   vt  v1d 1",
        "evp  vinp  vcm e1  0  0.5",
        "evn  vinn  vcm e1  0 -0.5",
        "xint1 vdd 0 ib1 vcm vinp vinn sump sumn v1p v1n lo lo trim0 trim1 trim2 trim3 trim4 trim5 int1",
        "xdac vdd 0 vrefp vrefn hi hi hi hi lo lo lo lo lo lo lo hi hi hi lo lo sump sumn dac",
        "ev2  v2d   0   v2p v2n 1",
        "ee2  e2    0   vt  v2d 1",
        "eup  u2p   vcm e2  0  0.5",
        "eun  u2n   vcm e2  0 -0.5",
        "xint2 vdd 0 ib2 vcm u2p u2n v2p v2n vcm vcm lo trim0 trim1 trim2 trim3 trim4 trim5 int2",
        ".control",
        f"alter vt dc = {LIMIT_TARGET}",
        "op",
        "let v1_max = v(v1d)",
        "let v2_max = v(v2d)",
        'echo "v1_max = $&v1_max"',
        'echo "v2_max = $&v2_max"',
        f"alter vt dc = {-LIMIT_TARGET}",
        "op",
        "let v1_min = v(v1d)",
        "let v2_min = v(v2d)",
        'echo "v1_min = $&v1_min"',
        'echo "v2_min = $&v2_min"',
        ".endc",
        ".end",
        ""])


def adder_deck():
    """The adder's output limits in conversion. After its common mode has
    settled in hold, a large v1 with every element low ramps y into its upper
    limit. One period of hold clears it, and the opposite ramps it down."""
    ts = loop.TS * 1e9
    up = (ADDER_HOLD + 1) * ts + 3
    clear = up + ADDER_RAMP * ts
    down = clear + ts
    stop = down + ADDER_RAMP * ts
    v1 = ADDER_V1
    hold = " ".join(f"{t:.2f}n {level}" for t, level in [
        (0, "{vdd}"), ((ADDER_HOLD + 0.5) * ts, "{vdd}"), ((ADDER_HOLD + 0.5) * ts + 0.5, 0),
        (clear, 0), (clear + 0.5, "{vdd}"), (clear + ts / 2, "{vdd}"), (clear + ts / 2 + 0.5, 0)])
    return "\n".join([
        "rudder-sigma adder output limits",
        *ng.header_lines(),
        ".option num_threads=1 method=gear",
        *supplies(),
        "iib  ib    0 5u",
        "",
        "* CLK falls at each k*Ts, where phi1 starts",
        f"vclk clks  0 pulse(0 {{vdd}} {ts / 2 - 0.25:.2f}n 0.5n 0.5n {ts / 2 - 0.5:.2f}n {ts:.2f}n)",
        "rclk clks  clk 50",
        "xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck clockgen",
        f"vhold hold 0 pwl({hold})",
        "",
        f"* v1 of +-{v1} V differential, the elements all low and then all high",
        f"vv1  v1d   0 pwl(0 0 {up:.2f}n 0 {up + 0.5:.2f}n {v1} {down:.2f}n {v1} {down + 0.5:.2f}n {-v1})",
        "ev1p v1p   vcm v1d 0  0.5",
        "ev1n v1n   vcm v1d 0 -0.5",
        f"vt   tall  0 pwl(0 0 {down:.2f}n 0 {down + 0.5:.2f}n {{vdd}})",
        "etb  tball 0 vdd tall 1",
        "xadd vdd 0 ib vcm vrefp vrefn v1p v1n vcm vcm " + " ".join(["tall"] * 7) + " "
        + " ".join(["tball"] * 7) + " yp yn p1 p1b p1e p1eb p2 p2b p2e p2eb hold adder",
        ".control",
        "save v(yp) v(yn)",
        f"tran 0.5n {stop:.2f}n 0 5n",
        "let yd = v(yp) - v(yn)",
        "* the held output at the end of each ramp's last period",
        f"meas tran y_max find yd at={clear - 6:.2f}n",
        f"meas tran y_min find yd at={stop - 6:.2f}n",
        'echo "y_max = $&y_max"',
        'echo "y_min = $&y_min"',
        ".endc",
        ".end",
        ""])


# ----------------------------------------------------------------------------
# Block values
# ----------------------------------------------------------------------------

def complex_figure(figures, name):
    return complex(*ng.need(figures, f"{name}_re", f"{name}_im"))


def int_values(figures):
    """Time constants, conductances, C1 with OTA1's gain error, its lag and
    bandwidth, and the input noise, from the run at the loaded code."""
    f_slow, f_fast = ng.need(figures, "f_slow", "f_fast")
    if abs(f_slow / SLOW - 1) > 1e-6 or abs(f_fast / FAST - 1) > 1e-6:
        raise ng.SimulationError("ac points are not at 10 kHz and 1 MHz")
    w_slow, w_fast = 2 * math.pi * SLOW, 2 * math.pi * FAST
    z_slow = complex_figure(figures, "z1_slow")
    z_fast = complex_figure(figures, "z1_fast")
    excess = -(np.angle(z_fast) + math.pi / 2)
    values = dict(
        tau1=1 / (w_slow * abs(complex_figure(figures, "h1"))),
        tau2=1 / (w_slow * abs(complex_figure(figures, "h2"))),
        g_in=complex_figure(figures, "gin").real,
        g_res=complex_figure(figures, "gres").real,
        c1=2 / (w_slow * abs(z_slow)),
        lag1=math.tan(excess) / w_fast,
        ugb=abs(complex_figure(figures, "ota")) * FAST,
        noise=ng.need(figures, "noise_v")[0])
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ng.SimulationError(f"{name} = {value} is not a positive number")
    return values


def limit_values(figures, *names):
    """The smaller side of each block's output limits, V differential."""
    limits = []
    for name in names:
        high, low = ng.need(figures, f"{name}_max", f"{name}_min")
        limit = min(high, -low)
        if not 0 < limit < 2 * MAX_SWING:
            raise ng.SimulationError(f"{name} limits of {high:.3f} V and {low:.3f} V are not plausible")
        limits.append(limit)
    return limits


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def bounded(name, run):
    """After its start, the second half of a bounded run keeps the quantizer
    out of overload and every block off its limit."""
    half = run.y.size // 2
    peak = float(np.abs(run.y[half:]).max() * UNITS)
    clipped = int(run.clipped[half:].sum())
    if not np.all(np.isfinite(run.y)) or peak > OVERLOAD_UNITS:
        return f"{name}: quantizer input still reaches {peak:.1f} units in the second half"
    if clipped:
        return f"{name}: a block sits at its limit in {clipped} periods of the second half"
    return None


def holds_dc(modulator, level):
    """A DC input of either sign from the release state keeps the loop bounded."""
    for sign in (1, -1):
        try:
            run = modulator.run(np.full(OVERLOAD_LENGTH, sign * level), modulator.release_state())
        except LoopError:
            return False
        if bounded("dc", run):
            return False
    return True


def dc_bounded(modulator, steps=DC_STEPS):
    """Largest DC input, in FS, that the loop holds from the release state."""
    low, high = 0.0, 1.0
    for _ in range(steps):
        middle = (low + high) / 2
        if holds_dc(modulator, middle):
            low = middle
        else:
            high = middle
    return low


def main():
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    vcm = float(ng.signoff_env("SIGNOFF_VCM"))
    vrefn = float(ng.signoff_env("SIGNOFF_VREFN"))

    # DAC elements and line
    conductances, tau_line = dac_values(ng.run("model_dac", dac_deck(vdd)), vcm, vrefn)

    # int1 time constant over the bank, then the code the search loads
    sweep = ng.run("model_sweep", int_deck(vdd, SWEEP_CODES[0], sweep_analyses(vdd)))
    tau1_at = {code: ng.need(sweep, f"tau1_c{code}")[0] for code in SWEEP_CODES}
    code = blocks.nominal_code(tau1_at)

    # the integrators at that code, and their limits
    values = int_values(ng.run("model_int", int_deck(vdd, code, code_analyses())))
    v1_limit, v2_limit = limit_values(ng.run("model_limits", limits_deck(vdd, code)), "v1", "v2")
    y_limit, = limit_values(ng.run("model_adder", adder_deck()), "y")

    found = blocks.Blocks(
        g_dac=conductances.sum(), weights=tuple(conductances / conductances.mean()),
        line_tau=tau_line, g_in=values["g_in"], g_res=values["g_res"], c1=values["c1"],
        tau2=values["tau2"], lag1=values["lag1"], noise=values["noise"], jitter=JITTER,
        v1_limit=v1_limit, v2_limit=v2_limit, y_limit=y_limit, code=code)
    k = blocks.coefficients(found)
    modulator = Modulator(found)

    print(f"code = {code}")
    for c in SWEEP_CODES:
        print(f"rc1_error_c{c}_pct = {100 * (tau1_at[c] / blocks.TAU1 - 1):.3f}")
    print(f"rc1_error_pct = {100 * (values['tau1'] / blocks.TAU1 - 1):.3f}")
    print(f"rc2_error_pct = {100 * (values['tau2'] / blocks.TAU2 - 1):.3f}")
    print(f"element_r_kohm = {1e-3 / conductances.mean():.2f}")
    print(f"element_spread_pct = {100 * np.std(conductances) / conductances.mean():.4f}")
    print(f"line_c_pf = {1e12 * tau_line * conductances.mean():.3f}")
    print(f"line_tau_ns = {1e9 * tau_line:.1f}")
    print(f"rin_kohm = {1e-3 / values['g_in']:.2f}")
    print(f"rg_kohm = {1e-3 / values['g_res']:.1f}")
    print(f"c1_pf = {1e12 * values['c1']:.3f}")
    print(f"ota1_ugb_mhz = {1e-6 * values['ugb']:.2f}")
    print(f"lag1_ns = {1e9 * values['lag1']:.2f}")
    print(f"noise_uv = {1e6 * values['noise']:.2f}")
    print(f"v1_limit_v = {v1_limit:.3f}")
    print(f"v2_limit_v = {v2_limit:.3f}")
    print(f"y_limit_v = {y_limit:.3f}")
    print(f"c1k1 = {k.c1k1:.4f}")
    print(f"c2k1k2 = {k.c2k1k2:.4f}")
    print(f"resonator = {k.resonator:.5f}")
    print(f"dc_gain = {k.dc_gain:.5f}")
    print(f"pole_radius = {modulator.pole_radius():.4f}")
    print(f"ntf_gain = {modulator.ntf_gain():.3f}")

    # -6 dBFS tone, coherent in the record
    u = loop.coherent_tone(RECORD, SIGNAL_BIN, 0.5, record=RECORD, settle=SETTLE)
    tone = modulator.run(u)
    print(f"sndr_db = {spectrum.sndr_db(tone.levels[SETTLE:], SIGNAL_BIN):.2f}")
    print(f"peak_tone_units = {tone.peak_units:.2f}")

    # -3 dBFS from reset and from the calibration release, the tone's peak
    # applied at the first period
    amplitude = 10 ** (OVERLOAD_DBFS / 20)
    n = np.arange(OVERLOAD_LENGTH)
    u = amplitude * np.cos(2 * np.pi * SIGNAL_BIN * n / RECORD)
    reset = modulator.run(u)
    release = modulator.run(u, modulator.release_state())
    print(f"peak_reset_units = {reset.peak_units:.2f}")
    print(f"peak_release_units = {release.peak_units:.2f}")

    # DC at the tone's peak from the release, both signs
    dc_plus = modulator.run(np.full(OVERLOAD_LENGTH, amplitude), modulator.release_state())
    dc_minus = modulator.run(np.full(OVERLOAD_LENGTH, -amplitude), modulator.release_state())
    print(f"peak_dc_units = {max(dc_plus.peak_units, dc_minus.peak_units):.2f}")
    print(f"dc_bounded_fs = {dc_bounded(modulator):.4f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in used):.1f}")

    faults = [f for f in (bounded("-6 dBFS tone", tone), bounded("-3 dBFS from reset", reset),
                          bounded("-3 dBFS from release", release),
                          bounded(f"+{amplitude:.3f} FS DC from release", dc_plus),
                          bounded(f"-{amplitude:.3f} FS DC from release", dc_minus)) if f]
    if faults:
        raise LoopError("; ".join(faults))


if __name__ == "__main__":
    try:
        main()
    except (ng.SimulationError, LoopError, spectrum.RecordError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
