# ============================================================================
# blocks.py                    block values mapped onto the loop model
# ============================================================================
# Values are per side of the differential circuit, in S, F and s. The loop
# model's states are scaled to the DAC's full-scale current, so every
# coefficient follows from a ratio of block values.

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from model import loop

TS = loop.TS
SIDE = 0.45                        # V a side at full scale
FULL_SCALE = 2 * SIDE              # V differential
ADDER_SCALE = SIDE                 # the adder works at half scale
ELEMENTS = 7
OSR = 32

# as built
R_IN = 38.0e3
R_ELEMENT = 280e3
R2 = 167.8e3
R_RESONATOR = 537e3
UNIT_CAP = 86.9e-15                # MIM unit of both banks
FIXED_UNITS = 102                  # C1
FIXED_UNITS_2 = 103                # C2, one unit more to centre int2 over the corners
LINE_CAP = 3.5e-12                 # kit capacitance of one element line
CODES = 63                         # six-bit sum of two five-bit searches
TAU1 = R_IN * 14.0e-12             # the time constant the calibration aims at
TAU2 = 160e3 * 14.0e-12            # int2 at int1's code, R2 raised for int1's gain error

# adder cell counts: c1 = 2*16/33, c2 = 2*30/33, alpha = 14*3/33
ADDER_C1 = 32 / 33
ADDER_C2 = 60 / 33
ADDER_ALPHA = 42 / 33
ADDER_FEEDBACK = 33 / 100          # CF against the 16 + 30 + 21 + 33 cells on the summing node


def bank_cap(code, fixed=FIXED_UNITS):
    """A bank at a trim code: its fixed units and two a code step."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    return (fixed + 2 * code) * UNIT_CAP


@dataclass(frozen=True)
class Blocks:
    g_dac: float                   # seven elements together
    g_in: float
    g_res: float
    c1: float                      # int1 feedback capacitance, OTA gain error included
    tau2: float                    # int2 R2*C2
    line_tau: float                # R*C of one element line
    weights: tuple = (1.0,) * ELEMENTS
    lag1: float = 0.0              # int1 output lag
    beta: float = 1.0
    noise: float = 0.0             # int1's input, DAC lines included, V rms differential over the band
    jitter: float = 0.0            # DAC edges, s rms
    v1_limit: float = None         # V differential
    v2_limit: float = None
    y_limit: float = None          # adder output
    code: int = None
    lag2: float = 0.0              # int2 output lag, from OTA2's bandwidth
    leak2: float = 0.0             # int2 loss a time constant, from OTA2's finite gain
    adder_loop_gain: float = None  # adder loop gain at low frequency, V/V
    adder_ugb: float = None        # adder loop crossover, Hz
    offsets: tuple = (0.0,) * ELEMENTS   # comparator thresholds, units of 1/7 FS
    noise_int2: float = 0.0        # at int2's input, V rms differential over the band
    noise_adder: float = 0.0       # at the adder's output, V rms differential a sample
    adder_knee_width: float = 0.085    # of y_limit, e-fold of the adder's virtual-ground error
    adder_limit_error: float = 0.08    # of y_limit, that error at the limit

    def changed(self, **values):
        return replace(self, **values)


def as_built(code):
    """Drawn values at a trim code, without corner, mismatch, lag or noise."""
    return Blocks(g_dac=ELEMENTS / R_ELEMENT, g_in=1 / R_IN, g_res=1 / R_RESONATOR,
                  c1=bank_cap(code), tau2=R2 * bank_cap(code, FIXED_UNITS_2),
                  line_tau=R_ELEMENT * LINE_CAP, code=code)


@dataclass(frozen=True)
class Coefficients:
    k1: float
    k2: float
    c1k1: float
    c2k1k2: float
    alpha: float
    resonator: float               # g = (w0*Ts)^2
    input_gain: float

    @property
    def dc_gain(self):
        """Mean output over a DC input. The resonator takes g*w2 from int1,
        and the adder's integrating sum sets w2 from the mean output."""
        return self.input_gain / (1 + self.alpha * self.resonator / self.c2k1k2)


def coefficients(blocks):
    """w1 = v1/k1 and w2 = v2/(k1*k2), v in full-scale units; the DAC's
    full-scale current integrates to one unit of w1 a period."""
    k1 = TS * blocks.g_dac / blocks.c1
    k2 = TS / blocks.tau2
    return Coefficients(k1=k1, k2=k2, c1k1=ADDER_C1 * k1, c2k1k2=ADDER_C2 * k1 * k2,
                        alpha=ADDER_ALPHA, resonator=k2 * TS * blocks.g_res / blocks.c1,
                        input_gain=blocks.g_in / blocks.g_dac)


# ----------------------------------------------------------------------------
# Calibrated code
# ----------------------------------------------------------------------------

def interpolate(samples, code):
    """Quadratic through three samples {code: value}, a line through two."""
    codes = np.array(sorted(samples), dtype=float)
    values = np.array([samples[c] for c in sorted(samples)])
    degree = min(len(codes) - 1, 2)
    return float(np.polyval(np.polyfit(codes, values, degree), code))


def nominal_code(tau1_at, target=TAU1):
    """The half-step code whose int1 time constant is nearest the target,
    from tau1_at = {code: tau1} simulated at two or three codes. Beyond the
    bank's range the search ends at its first or last code."""
    codes = sorted(tau1_at)
    taus = [tau1_at[c] for c in codes]
    if len(codes) < 2 or any(b <= a for a, b in zip(taus, taus[1:])):
        raise ValueError("int1 time constant does not rise with the code")
    return min(range(CODES), key=lambda c: abs(interpolate(tau1_at, c) - target))


# ----------------------------------------------------------------------------
# DAC line
# ----------------------------------------------------------------------------

def line_admittance(tau, frequency, sections=loop.DAC_SECTIONS):
    """Current into a virtual ground over the drive voltage, in units of the
    line's DC conductance: kit pieces of R/N with C/2N at each end."""
    s = 2j * np.pi * frequency
    chain = np.eye(2, dtype=complex)
    piece = np.array([[1, 1 / sections], [0, 1]], dtype=complex)
    node = np.array([[1, 0], [s * tau / sections, 1]], dtype=complex)
    for i in range(sections):
        if i:
            chain = chain @ node
        chain = chain @ piece
    return 1 / chain[0, 1]


def line_tau(lag, frequency, sections=loop.DAC_SECTIONS):
    """R*C of the line whose current lags its drive by lag radians."""
    def error(tau):
        return -np.angle(line_admittance(tau, frequency, sections)) - lag

    if not 0 < lag < np.pi / 2:
        raise ValueError(f"line phase {lag:.3f} rad is outside the fit")
    # the lag passes 90 degrees near w*tau = 12, so the bracket ends there
    return brentq(error, 1e-6 / frequency, 12 / (2 * np.pi * frequency), xtol=1e-16)
