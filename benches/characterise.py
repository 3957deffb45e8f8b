# ============================================================================
# characterise.py              block simulations behind the loop model
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import ngspice_run as ng  # noqa: E402
import quantizer_ramp as ramp  # noqa: E402
import stability  # noqa: E402
from model import blocks, loop  # noqa: E402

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
KNEE_CLEAR = 1                     # periods of hold before the slow ramp
KNEE_LEAD = 3                      # periods to about 0.7 of the limit
KNEE_LEAD_V1 = 1.0                 # V differential, y climbs about 0.41 V a period
KNEE_PERIODS = 12
KNEE_V1 = 0.26                     # y climbs about 45 mV a period below the knee
KNEE_LOSS_V1 = 0.016               # makes up for the knee's loss in its first period
KNEE_LOSS_GROWTH = 1.35            # a period
KNEE_LINE = 0.5                    # of the limit, the OTA's linear error is read below it
KNEE_FLOOR = 0.006                 # of the limit, the least knee error fitted
KNEE_EDGE = 0.99                   # of the limit, points above it sit at the limit
KNEE_POINTS = 4
KNEE_ROUNDS = 4

BAND = (100, 50e3)
OFFSET_LEAD = 4                    # idle cycles before the ramp
OFFSET_HALF_WIDTH = 0.25           # ramp each side of every threshold, units
OFFSET_STEPS = 24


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
    from down to up alone, then the line admittance and the current noise
    over the band with every element up."""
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
             "* output currents as voltages for the noise run",
             "hop nop 0 vop 1",
             "hon non 0 von 1",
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
              f"noise v(nop,non) vrn dec 10 {BAND[0]} {BAND[1]}",
              "let in_dac = onoise_total",
              'echo "dac_noise_a = $&in_dac"',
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


def trim_sources(vdd, code):
    return [f"vb{j} trim{j} 0 {vdd if code >> j & 1 else 0}" for j in range(TRIM_BITS)]


def int_deck(vdd, code, analyses):
    """int1 and int2 at one code with the loads they see in the loop. int1's
    input and int2's resonator ends run through zero-volt sources, and a
    current source at int1's summing nodes measures its lag."""
    bits = trim_sources(vdd, code)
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
    lag, int2 at both points, and the input-referred noise over the band."""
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
            *complex_lines("h2_fast", "(v(v2p) - v(v2n))/(v(u2p) - v(u2n))", 4),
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
    bits = trim_sources(vdd, code)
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


def knee_ramp():
    """v1 of each period of the slow ramp, V differential, with four elements
    high and three low. Through the knee the charge a period grows about as
    fast as the knee's loss, so that y keeps climbing."""
    knee = [KNEE_V1 + KNEE_LOSS_V1 * KNEE_LOSS_GROWTH ** k for k in range(1, KNEE_PERIODS + 1)]
    return [KNEE_LEAD_V1] * KNEE_LEAD + knee


def adder_deck():
    """The adder's output limits in conversion, then its virtual-ground error
    along a slow ramp into the upper limit. After its common mode has
    settled in hold, a large v1 with every element low ramps y into its upper
    limit. One period of hold clears it, and the opposite ramps it down. A
    period of hold clears it again, and v1 steps up once a period with four
    elements high and three low. The held output and the error are read at
    the end of each period of the slow ramp."""
    ts = loop.TS * 1e9
    up = (ADDER_HOLD + 1) * ts + 3
    clear = up + ADDER_RAMP * ts
    down = clear + ts
    clear_knee = down + ADDER_RAMP * ts
    knee = clear_knee + KNEE_CLEAR * ts
    ramp = knee_ramp()
    stop = knee + len(ramp) * ts
    v1 = ADDER_V1
    hold = " ".join(f"{t:.2f}n {level}" for t, level in [
        (0, "{vdd}"), ((ADDER_HOLD + 0.5) * ts, "{vdd}"), ((ADDER_HOLD + 0.5) * ts + 0.5, 0),
        (clear, 0), (clear + 0.5, "{vdd}"), (clear + ts / 2, "{vdd}"), (clear + ts / 2 + 0.5, 0),
        (clear_knee, 0), (clear_knee + 0.5, "{vdd}"),
        (knee - ts / 2, "{vdd}"), (knee - ts / 2 + 0.5, 0)])
    steps = [(0, 0), (up, 0), (up + 0.5, v1), (down, v1), (down + 0.5, -v1), (clear_knee, -v1),
             (clear_knee + 0.5, 0)]
    for k, level in enumerate(ramp):
        steps += [(knee + k * ts, steps[-1][1]), (knee + k * ts + 0.5, f"{level:.4f}")]
    return "\n".join([
        "rudder-sigma adder output limits and knee",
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
        f"* v1 of +-{v1} V differential with the elements all low and then all high,",
        "* then the slow ramp with elements 0 to 3 high and 4 to 6 low",
        "vv1  v1d   0 pwl(" + " ".join(f"{t:.2f}n {level}" for t, level in steps) + ")",
        "ev1p v1p   vcm v1d 0  0.5",
        "ev1n v1n   vcm v1d 0 -0.5",
        f"vta  ta    0 pwl(0 0 {down:.2f}n 0 {down + 0.5:.2f}n {{vdd}})",
        f"vtb  tb    0 pwl(0 0 {down:.2f}n 0 {down + 0.5:.2f}n {{vdd}} {clear_knee:.2f}n {{vdd}}"
        f" {clear_knee + 0.5:.2f}n 0)",
        "etba tba   0 vdd ta 1",
        "etbb tbb   0 vdd tb 1",
        "xadd vdd 0 ib vcm vrefp vrefn v1p v1n vcm vcm " + " ".join(["ta"] * 4 + ["tb"] * 3) + " "
        + " ".join(["tba"] * 4 + ["tbb"] * 3) + " yp yn p1 p1b p1e p1eb p2 p2b p2e p2eb hold adder",
        ".control",
        "save v(yp) v(yn) v(xadd.vgp) v(xadd.vgn)",
        f"tran 0.5n {stop:.2f}n 0 5n",
        "let yd = v(yp) - v(yn)",
        "let gd = v(xadd.vgn) - v(xadd.vgp)",
        "* the held output at the end of each fast ramp's last period",
        f"meas tran y_max find yd at={clear - 6:.2f}n",
        f"meas tran y_min find yd at={clear_knee - 6:.2f}n",
        'echo "y_max = $&y_max"',
        'echo "y_min = $&y_min"',
        "* held output and virtual-ground error at the end of each period of the slow ramp",
        *[line for k in range(len(ramp) + 1) for line in (
            f"meas tran knee_y{k} find yd at={knee - 6 + k * ts:.2f}n",
            f"meas tran knee_g{k} find gd at={knee - 6 + k * ts:.2f}n")],
        ".endc",
        ".end",
        ""])


def int2_noise_deck(vdd, code):
    """int2 alone at one code, its input noise over the band. int1's output
    noise would reach int2 in the integrator deck, so int2 is driven from
    VCM here, with a servo on its input as there."""
    bits = trim_sources(vdd, code)
    return "\n".join([
        f"rudder-sigma int2 noise at code {code}",
        *ng.header_lines(),
        ".option num_threads=1",
        *supplies(),
        "iib2 ib2   0 5u",
        "vlo  lo    0 0",
        *bits,
        "vu2  u2p   x2p dc 0 ac 1",
        "eup  x2p   vcm vq 0  0.5",
        "eun  u2n   vcm vq 0 -0.5",
        "evq  vq0   0   v2n v2p 1",
        "lvq  vq0   vq  1e12",
        "cvq  vq    0   1",
        "xint2 vdd 0 ib2 vcm u2p u2n v2p v2n vcm vcm lo trim0 trim1 trim2 trim3 trim4 trim5 int2",
        "xc2p v2p vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        "xc2n v2n vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        ".nodeset v(v2p)={vcm} v(v2n)={vcm}",
        ".control",
        f"noise v(v2p,v2n) vu2 dec 10 {BAND[0]} {BAND[1]}",
        "let vn2 = inoise_total",
        'echo "noise2_v = $&vn2"',
        ".endc",
        ".end",
        ""])


def adder_amplifier_deck(root):
    """The adder's loop-gain deck of the stability bench, with the output
    noise of its transfer phase added at the end."""
    text = stability.command_deck(root / "benches" / "stability_adder.sp", root)
    head, end, tail = text.rpartition(".endc")
    return head + "\n".join([
        "noise v(yp,yn) vzd dec 10 1k 1g",
        "let vny = onoise_total",
        'echo "adder_noise_v = $&vny"',
        ""]) + end + tail


# comparator i takes these ladder taps, as in ip/quantizer.spice
TAPS = [("lm3", "lp3"), ("lm2", "lp2"), ("lm1", "lp1"), ("tp3", "tn3"),
        ("lp1", "lm1"), ("lp2", "lm2"), ("lp3", "lm3")]


def offset_steps():
    return np.linspace(-OFFSET_HALF_WIDTH, OFFSET_HALF_WIDTH, OFFSET_STEPS)


def offset_deck(root):
    """The ladder and the seven comparators of the quantizer, each comparator
    on its own copy of the adder output, so that one short ramp crosses all
    seven thresholds at once."""
    steps = offset_steps()
    levels = np.concatenate([np.full(OFFSET_LEAD, steps[0]), steps])
    stop = (levels.size + 1) * ramp.TS
    samples = [(k + 1) * ramp.TS + 150e-9 for k in range(levels.size)]
    lines = [
        "rudder-sigma comparator switching points",
        *ng.header_lines(),
        ".option num_threads=1 method=trap bypass=1 trtol=10",
        "vdd   vdd   0 {vdd}",
        "vrp   vrefp 0 {vrefp}",
        "vrn   vrefn 0 {vrefn}",
        "vclk  clk   0 pulse(0 {vdd} 156.25n 0.5n 0.5n 155.75n 312.5n)",
        "xclk  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ret lck clockgen",
        "xlad  vdd 0 vrefp vrefn 0 0 lm3 lm2 lm1 lp1 lp2 lp3 tp3 tn3 ladder",
        "cw_p2b p2b 0 30f"]
    for i, (tap_p, tap_n) in enumerate(TAPS):
        own = levels + 2 * i - 6
        lines += [
            f"vyp{i} ysp{i} 0 pwl({ramp.pwl(ramp.level_points(own, +1))})",
            f"vyn{i} ysn{i} 0 pwl({ramp.pwl(ramp.level_points(own, -1))})",
            f"ryp{i} ysp{i} yp{i} 2k",
            f"ryn{i} ysn{i} yn{i} 2k",
            f"cwp{i} yp{i} 0 60f",
            f"cwn{i} yn{i} 0 60f",
            f"iib{i} ib{i} 0 1u",
            f"xc{i} vdd 0 ib{i} yp{i} yn{i} {tap_p} {tap_n} p1e p1 p1b p2e p2 p2b p2b ret t{i} tb{i} comparator",
            f"ct{i} t{i} 0 50f"]
    lines += [
        ".control",
        "save " + " ".join(f"v(t{i})" for i in range(ELEMENTS)),
        f"tran 10n {stop:.6e} 0 10n",
        *[f"meas tran q{i}_{k} find v(t{i}) at={t:.6e}"
          for k, t in enumerate(samples) for i in range(ELEMENTS)],
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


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


@dataclass(frozen=True)
class Knee:
    width: float                   # of the limit
    at_limit: float                # of the limit, virtual-ground error there
    misfit: float                  # largest of a knee point against the fit, %
    points: int


def knee_fit(y, error, limit):
    """The adder's knee from the held outputs and virtual-ground errors of a
    slow ramp, or None where the ramp climbs through fewer than KNEE_POINTS
    points of it or its error does not rise there.

    The OTA's linear error is a line through the points below KNEE_LINE of
    the limit, and the knee an exponential of y through the points from
    KNEE_FLOOR of the limit up to KNEE_EDGE of it, where the output stops at
    its limit, and up to the ramp's highest output. The knee's tail below
    KNEE_LINE is taken off the line's points and both are fitted again."""
    y, error = np.asarray(y, dtype=float), np.asarray(error, dtype=float)
    below = y < KNEE_LINE * limit
    if below.sum() < 2:
        raise ng.SimulationError("the adder ramp has fewer than two points below half its limit")
    climbing = np.arange(y.size) <= np.argmax(y)
    tail = np.zeros(below.sum())
    for _ in range(KNEE_ROUNDS):
        excess = error - np.polyval(np.polyfit(y[below], error[below] - tail, 1), y)
        knee = (excess > KNEE_FLOOR * limit) & (y < KNEE_EDGE * limit) & climbing
        if knee.sum() < KNEE_POINTS:
            return None
        slope, intercept = np.polyfit(y[knee], np.log(excess[knee]), 1)
        if not slope > 0:
            return None
        tail = np.exp(intercept + slope * y[below])
    misfit = np.abs(np.expm1(np.log(excess[knee]) - intercept - slope * y[knee])).max()
    return Knee(width=1 / (slope * limit), at_limit=math.exp(intercept + slope * limit) / limit,
                misfit=100 * misfit, points=int(knee.sum()))


def knee_values(figures, limit):
    """knee_fit of the slow ramp's periods."""
    count = len(knee_ramp()) + 1
    y = ng.need(figures, *[f"knee_y{k}" for k in range(count)])
    error = ng.need(figures, *[f"knee_g{k}" for k in range(count)])
    return knee_fit(y, error, limit)


def int2_values(figures, tau2):
    """int2's lag and leak from its gain at both points. With an OTA of gain
    A and unity-gain frequency wu, 1/h2 = s*tau2*(1 + s/wu) + 1/A, so the
    real parts at the two points give both."""
    w_slow, w_fast = 2 * math.pi * SLOW, 2 * math.pi * FAST
    slow = 1 / complex_figure(figures, "h2")
    fast = 1 / complex_figure(figures, "h2_fast")
    if slow.imag < 0:
        slow, fast = -slow, -fast
    lag2 = (slow.real - fast.real) / ((w_fast ** 2 - w_slow ** 2) * tau2)
    leak2 = slow.real + w_slow ** 2 * tau2 * lag2
    for name, value in (("lag2", lag2), ("leak2", leak2)):
        if not math.isfinite(value) or value <= 0:
            raise ng.SimulationError(f"{name} = {value} is not a positive number")
    return lag2, leak2


def switching_offsets(figures, vdd):
    """Each comparator's switching point less its threshold, in units: the
    middle of the band between the first step read high and the last read
    low, as in the quantizer ramp."""
    steps = offset_steps()
    offsets = []
    for i in range(ELEMENTS):
        read = np.array([v > vdd / 2 for v in ng.need(
            figures, *[f"q{i}_{OFFSET_LEAD + k}" for k in range(steps.size)])])
        if read.all() or not read.any() or read[0] or not read[-1]:
            raise ng.SimulationError(
                f"comparator {i} did not switch within {OFFSET_HALF_WIDTH} units of its threshold")
        first_high = int(np.argmax(read))
        last_low = read.size - 1 - int(np.argmax(~read[::-1]))
        offsets.append((steps[first_high] + steps[last_low]) / 2)
    return tuple(offsets)


def positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise ng.SimulationError(f"{name} = {value} is not a positive number")
    return value


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Characterisation:
    blocks: blocks.Blocks
    figures: dict                  # name: printed value, in print order


def characterise(code=None):
    """The model's blocks at this corner and sample, at a trim code or, for
    None, at the code the search would load."""
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    vcm = float(ng.signoff_env("SIGNOFF_VCM"))
    vrefn = float(ng.signoff_env("SIGNOFF_VREFN"))

    # DAC elements and line
    dac = ng.run("model_dac", dac_deck(vdd))
    conductances, tau_line = dac_values(dac, vcm, vrefn)

    # int1 time constant over the bank, then the code the search loads
    tau1_at = {}
    if code is None:
        sweep = ng.run("model_sweep", int_deck(vdd, SWEEP_CODES[0], sweep_analyses(vdd)))
        tau1_at = {c: ng.need(sweep, f"tau1_c{c}")[0] for c in SWEEP_CODES}
        code = blocks.nominal_code(tau1_at)

    # the integrators at that code, and their limits
    integrators = ng.run("model_int", int_deck(vdd, code, code_analyses()))
    values = int_values(integrators)
    v1_limit, v2_limit = limit_values(ng.run("model_limits", limits_deck(vdd, code)), "v1", "v2")
    adder = ng.run("model_adder", adder_deck())
    y_limit, = limit_values(adder, "y")

    # the adder's knee
    # A sample whose output common mode sags on the slow ramp, so that y falls
    # back before it reaches the knee, yields no fit. Its blocks keep the
    # shape read at tt and ss_cold, and adder_knee_points reads 0.
    knee = knee_values(adder, y_limit)
    shape = {} if knee is None else dict(adder_knee_width=knee.width, adder_limit_error=knee.at_limit)

    # OTA2 and the adder's amplifier
    # The adder's noise is an estimate. The output noise of its held transfer
    # phase, 1 kHz to 1 GHz, stands in for what each sample carries, and the
    # kT/C of the phi1 samples is left out.
    lag2, leak2 = int2_values(integrators, values["tau2"])
    amplifier = ng.run("model_adder_ac", adder_amplifier_deck(ROOT))
    loop_db, ugb_mhz, adder_noise = ng.need(
        amplifier, "loop_dm_10k_db", "ugb_adder_dm_mhz", "adder_noise_v")

    # comparator switching points
    offsets = switching_offsets(ng.run("model_offsets", offset_deck(ROOT)), vdd)

    # noise of int2 and the DAC lines
    # The integrator deck holds the DAC on int1's summing nodes, so the lines'
    # noise is already part of the input noise there. Their figure is printed
    # as its share and is not added to the model a second time.
    noise_int2 = positive("int2 noise", ng.need(
        ng.run("model_int2_noise", int2_noise_deck(vdd, code)), "noise2_v")[0])
    noise_dac = positive("DAC noise", ng.need(dac, "dac_noise_a")[0]) / values["g_in"]

    found = blocks.Blocks(
        g_dac=conductances.sum(), weights=tuple(conductances / conductances.mean()),
        line_tau=tau_line, g_in=values["g_in"], g_res=values["g_res"], c1=values["c1"],
        tau2=values["tau2"], lag1=values["lag1"], noise=values["noise"], jitter=JITTER,
        v1_limit=v1_limit, v2_limit=v2_limit, y_limit=y_limit, code=code,
        lag2=lag2, leak2=leak2, adder_loop_gain=10 ** (loop_db / 20), adder_ugb=1e6 * ugb_mhz,
        offsets=offsets, noise_int2=noise_int2, noise_adder=positive("adder noise", adder_noise),
        **shape)

    figures = {"code": f"{code}"}
    for c, tau1 in tau1_at.items():
        figures[f"rc1_error_c{c}_pct"] = f"{100 * (tau1 / blocks.TAU1 - 1):.3f}"
    figures.update({
        "rc1_error_pct": f"{100 * (values['tau1'] / blocks.TAU1 - 1):.3f}",
        "rc2_error_pct": f"{100 * (values['tau2'] / blocks.TAU2 - 1):.3f}",
        "element_r_kohm": f"{1e-3 / conductances.mean():.2f}",
        "element_spread_pct": f"{100 * np.std(conductances) / conductances.mean():.4f}",
        "line_c_pf": f"{1e12 * tau_line * conductances.mean():.3f}",
        "line_tau_ns": f"{1e9 * tau_line:.1f}",
        "rin_kohm": f"{1e-3 / values['g_in']:.2f}",
        "rg_kohm": f"{1e-3 / values['g_res']:.1f}",
        "c1_pf": f"{1e12 * values['c1']:.3f}",
        "ota1_ugb_mhz": f"{1e-6 * values['ugb']:.2f}",
        "lag1_ns": f"{1e9 * values['lag1']:.2f}",
        "noise_uv": f"{1e6 * values['noise']:.2f}",
        "v1_limit_v": f"{v1_limit:.3f}",
        "v2_limit_v": f"{v2_limit:.3f}",
        "y_limit_v": f"{y_limit:.3f}",
        "adder_knee_width": f"{found.adder_knee_width:.4f}",
        "adder_limit_error": f"{found.adder_limit_error:.4f}",
        "adder_knee_points": f"{knee.points if knee else 0}",
    })
    if knee:
        figures["adder_knee_misfit_pct"] = f"{knee.misfit:.1f}"
    figures.update({
        "ota2_gain_db": f"{-20 * math.log10(leak2):.2f}",
        "ota2_ugb_mhz": f"{1e-6 / (2 * math.pi * lag2):.2f}",
        "lag2_ns": f"{1e9 * lag2:.2f}",
        "adder_loop_db": f"{loop_db:.2f}",
        "adder_ugb_mhz": f"{ugb_mhz:.2f}",
    })
    for i, offset in enumerate(offsets):
        figures[f"offset_c{i}_units"] = f"{offset:.4f}"
    figures.update({
        "offset_units": f"{max(abs(o) for o in offsets):.4f}",
        "noise_int2_uv": f"{1e6 * noise_int2:.2f}",
        "noise_adder_uv": f"{1e6 * adder_noise:.1f}",
        "noise_dac_uv": f"{1e6 * noise_dac:.2f}",
    })
    return Characterisation(found, figures)
