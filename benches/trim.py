# ============================================================================
# trim.py                      calibration on the whole circuit, then RC error
# ============================================================================
# Runs the power-up calibration of rudder_sigma at this corner and sample,
# reads the code it loads, then takes the gain of each integrator at 10 kHz
# at that code with its own OTA and loads, against nominal R*C.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402

TS = 312.5e-9
RAMP = 0.5e-6
RELEASE = 2e-6
CAL_PERIODS = 66
TAU1 = 38.0e3 * 14.0e-12          # nominal Rin * C1
TAU2 = 160e3 * 14.0e-12           # nominal R2 * C2
TRIM_BITS = 6
FREQUENCY = 10e3


def calibration_deck(root, vdd, vcm, release=RELEASE):
    stop = release + CAL_PERIODS * TS
    first = release + 5 * TS
    return "\n".join([
        "rudder-sigma calibration",
        *ng.header_lines(),
        f".include {root}/ip/quantizer.spice",
        f".include {root}/ip/rudder_sigma.spice",
        ".option num_threads=1 method=trap bypass=1 klu",
        f'.model rs_cal_logic d_cosim simulation="{root}/build/cosim/rs_cal_cosim.so"',
        f"vdd  vdd   0 pwl(0 0 {RAMP} {{vdd}})",
        "vcm  vcm   0 {vcm}",
        "vrp  vrefp 0 {vrefp}",
        "vrn  vrefn 0 {vrefn}",
        "iib  0 ibias {ibias}",
        "vclk clks  0 pulse(0 {vdd} 0 0.5n 0.5n 155.75n 312.5n)",
        "rclk clks  clk 50",
        f"vrst rstn  0 pwl(0 0 {release} 0 {release + 1e-9} {{vdd}})",
        "rinp vcm   vinp 50",
        "rinn vcm   vinn 50",
        "x1 vdd 0 vinp vinn vcm vrefp vrefn ibias clk rstn",
        "+  t0 t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 ready rudder_sigma",
        ".control",
        "set xtrtol=7",
        "save v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)"
        " v(x1.v1p) v(x1.v1n) v(x1.yp) v(x1.yn) v(vcm)",
        f"tran 1n {stop} 0 10n",
        f"let half = {vdd / 2}",
        "meas tran t_ready when v(ready)=half rise=1",
        f"let cycles = (t_ready - {release})/{TS}",
        'echo "cal_cycles = $&cycles"',
        f"meas tran b0 find v(trim0) at={stop - 20e-9}",
        f"meas tran b1 find v(trim1) at={stop - 20e-9}",
        f"meas tran b2 find v(trim2) at={stop - 20e-9}",
        f"meas tran b3 find v(trim3) at={stop - 20e-9}",
        f"meas tran b4 find v(trim4) at={stop - 20e-9}",
        f"meas tran b5 find v(trim5) at={stop - 20e-9}",
        "let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)"
        " + 16*(b4 gt half) + 32*(b5 gt half)",
        'echo "code = $&code"',
        f"meas tran v1p_max max v(x1.v1p) from={release} to=t_ready",
        f"meas tran v1p_min min v(x1.v1p) from={release} to=t_ready",
        f"meas tran v1n_max max v(x1.v1n) from={release} to=t_ready",
        f"meas tran v1n_min min v(x1.v1n) from={release} to=t_ready",
        f"meas tran yp_max max v(x1.yp) from={release} to=t_ready",
        f"meas tran yp_min min v(x1.yp) from={release} to=t_ready",
        f"meas tran yn_max max v(x1.yn) from={release} to=t_ready",
        f"meas tran yn_min min v(x1.yn) from={release} to=t_ready",
        f"let int1_swing = max(max(v1p_max - {vcm}, {vcm} - v1p_min), max(v1n_max - {vcm}, {vcm} - v1n_min))",
        f"let adder_swing = max(max(yp_max - {vcm}, {vcm} - yp_min), max(yn_max - {vcm}, {vcm} - yn_min))",
        'echo "int1_swing_v = $&int1_swing"',
        'echo "adder_swing_v = $&adder_swing"',
        "* adder common mode at the start of the first decision period",
        f"meas tran yp_first avg v(x1.yp) from={first - 20e-9} to={first}",
        f"meas tran yn_first avg v(x1.yn) from={first - 20e-9} to={first}",
        f"let cm_first = 1000*((yp_first + yn_first)/2 - {vcm})",
        'echo "adder_cm_first_mv = $&cm_first"',
        ".endc",
        ".end",
        ""])


def gain_deck(code, vcm):
    return "\n".join([
        "rudder-sigma integrator gains at the trim code",
        *ng.header_lines(),
        ".option num_threads=1",
        "vdd  vdd   0 {vdd}",
        "vcm  vcm   0 {vcm}",
        "vrp  vrefp 0 {vrefp}",
        "vrn  vrefn 0 {vrefn}",
        "iib1 ib1   0 5u",
        "iib2 ib2   0 5u",
        "vzero lo   0 0",
        "vone  hi   0 {vdd}",
        "* Neither integrator has DC feedback, so a servo through 1e12 H holds",
        "* each output at VCM; both are open far below 10 kHz.",
        "vid  vs    vd  dc 0 ac 1",
        "evp  sp    vcm vs 0  0.5",
        "evn  sn    vcm vs 0 -0.5",
        "rinp sp    vinp 50",
        "rinn sn    vinn 50",
        "evd  vd0   0   v1n v1p 1",
        "lvd  vd0   vd  1e12",
        "cvd  vd    0   1",
        "eup  u2p   v1p vq 0  0.5",
        "eun  u2n   v1n vq 0 -0.5",
        "evq  vq0   0   v2n v2p 1",
        "lvq  vq0   vq  1e12",
        "cvq  vq    0   1",
        "* bits of the loaded code",
        *[f"vb{j} trim{j} 0 {'{vdd}' if code >> j & 1 else 0}" for j in range(TRIM_BITS)],
        "xint1 vdd 0 ib1 vcm vinp vinn sump sumn v1p v1n lo lo trim0 trim1 trim2 trim3 trim4 trim5 int1",
        "* resonator far end at VCM, so int1 is taken alone",
        "xint2 vdd 0 ib2 vcm u2p u2n v2p v2n vcm vcm lo trim0 trim1 trim2 trim3 trim4 trim5 int2",
        "* DAC held at +1 unit, its drivers are AC ground",
        "xdac vdd 0 vrefp vrefn hi hi hi hi lo lo lo lo lo lo lo hi hi hi lo lo sump sumn dac",
        "* adder sampling capacitors as loads",
        "xc1p v1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "xc1n v1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "xc2p v2p vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        "xc2n v2n vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        "* The servos are open during source stepping, so a DC solve from zero",
        "* can leave int2 at a rail in some mismatch samples.",
        f".nodeset v(v1p)={vcm} v(v1n)={vcm} v(v2p)={vcm} v(v2n)={vcm}",
        ".control",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let h1 = abs((v(v1p) - v(v1n))/(v(vinp) - v(vinn)))",
        "let h2 = abs((v(v2p) - v(v2n))/(v(u2p) - v(u2n)))",
        f"let tau1 = 1/(2*pi*{FREQUENCY}*h1)",
        f"let tau2 = 1/(2*pi*{FREQUENCY}*h2)",
        'echo "tau1 = $&tau1"',
        'echo "tau2 = $&tau2"',
        ".endc",
        ".end",
        ""])


def time_constant_errors(name, code, vcm):
    """Both integrators' time constants at a loaded code, in % of nominal."""
    gains = ng.run(name, gain_deck(int(round(code)), vcm))
    tau1, tau2 = ng.need(gains, "tau1", "tau2")
    if not (math.isfinite(tau1) and math.isfinite(tau2)):
        raise ng.SimulationError("integrator gain is not finite")
    return 100 * (tau1 / TAU1 - 1), 100 * (tau2 / TAU2 - 1)


def main():
    root = Path(__file__).resolve().parent.parent
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    vcm = float(ng.signoff_env("SIGNOFF_VCM"))
    cal = ng.run("calibration", calibration_deck(root, vdd, vcm))
    cycles, code, int1_swing, adder_swing = ng.need(
        cal, "cal_cycles", "code", "int1_swing_v", "adder_swing_v")
    rc1, rc2 = time_constant_errors("gains", code, vcm)
    print(f"code = {int(round(code))}")
    print(f"cal_cycles = {cycles:.2f}")
    print(f"int1_swing_v = {int1_swing:.4f}")
    print(f"adder_swing_v = {adder_swing:.4f}")
    print(f"rc1_error_pct = {rc1:.3f}")
    print(f"rc2_error_pct = {rc2:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
