# ============================================================================
# startup.py                   calibration with reset released at power-up
# ============================================================================
# Runs the power-up calibration with RST_N released as the supply ramp ends,
# then takes both integrator gains at the code it loads, as the trim bench
# does after its 2 us reset.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run as ng  # noqa: E402
import trim  # noqa: E402


def main():
    root = Path(__file__).resolve().parent.parent
    vdd = float(ng.signoff_env("SIGNOFF_VDD"))
    vcm = float(ng.signoff_env("SIGNOFF_VCM"))
    cal = ng.run("calibration_early", trim.calibration_deck(root, vdd, vcm, release=trim.RAMP))
    cycles, code, cm_first = ng.need(cal, "cal_cycles", "code", "adder_cm_first_mv")
    rc1, rc2 = trim.time_constant_errors("gains_early", code, vcm)
    print(f"code = {int(round(code))}")
    print(f"cal_cycles = {cycles:.2f}")
    print(f"adder_cm_first_mv = {cm_first:.1f}")
    print(f"rc1_error_pct = {rc1:.3f}")
    print(f"rc2_error_pct = {rc2:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ng.SimulationError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
