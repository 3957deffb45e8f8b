# ============================================================================
# loop.py                      loop coefficients and the ideal modulator
# ============================================================================
# Signals are in units of full scale (0.9 V differential). The DAC current
# reaches int1 through 280 kOhm lines of about 3.5 pF, netlisted as eight kit
# pieces, so the line is modelled the same way here. A resonator from int2
# back into int1 moves the loop's zeros off DC.

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize

TS = 1 / 3.2e6
DAC_TAU = 280e3 * 3.5e-12          # one element's line R*C
DAC_SECTIONS = 8
DAC_DELAY = 0.5 * TS + 10e-9       # strobe at mid-period plus latch and driver
INPUT_GAIN = 40.0 / 38.0           # 38.0 kOhm inputs against the 40 kOhm DAC unit

# minimax fit over the line's corner RC, the lags and +/-5 % trim
COEFFICIENTS = (0.55, 0.14, 1.26)  # c1*k1, c2*k1*k2, alpha
RESONATOR = 0.0058                 # g = (w0*Ts)^2
LEVELS = 7                         # thermometer elements
NTF_MAX_GAIN = 2.4                 # 2.5 allowed, kept with margin

# target NTF2 denominator, noise coupling multiplies by (1 - z^-1)
NTF2_DEN = np.array([1.0, -1.4, 0.8])


# ----------------------------------------------------------------------------
# Continuous-time loop
# ----------------------------------------------------------------------------

def loop_matrices(sections=DAC_SECTIONS, tau=DAC_TAU, resonator=0.0):
    """States: line nodes, w1 = v1/k1, w2 = v2/(k1*k2). Inputs: the DAC
    level into the line (b) and the input u straight into w1 (c). The
    resonator takes g*w2 out of w1."""
    n = max(sections - 1, 0)
    size = n + 2
    a = np.zeros((size, size))
    b = np.zeros(size)
    rate = sections * sections / tau           # 1 / (R/N * C/N)
    for i in range(n):
        a[i, i] = -2 * rate
        if i > 0:
            a[i, i - 1] = rate
        if i < n - 1:
            a[i, i + 1] = rate
    if n:
        b[0] = rate
        a[n, n - 1] = sections / TS            # current out of the last piece
    else:
        b[n] = 1 / TS
    a[n + 1, n] = 1 / TS
    a[n, n + 1] = -resonator / TS
    c = np.zeros(size)
    c[n] = INPUT_GAIN / TS
    return a, b, c


def step_matrices(a, b, dt):
    """Exact step over dt with each column of b held constant."""
    b = np.atleast_2d(np.asarray(b).T).T if np.ndim(b) == 2 else np.asarray(b)[:, None]
    size, inputs = b.shape
    m = np.zeros((size + inputs, size + inputs))
    m[:size, :size] = a * dt
    m[:size, size:] = b * dt
    e = expm(m)
    return e[:size, :size], e[:size, size:]


def sampled_responses(delay=DAC_DELAY, sections=DAC_SECTIONS, length=40):
    """w1 and w2 at the sampling instants after one unit DAC pulse."""
    a, b, _ = loop_matrices(sections)
    early = step_matrices(a, b, delay)
    late = step_matrices(a, b, TS - delay)
    x = np.zeros(a.shape[0])
    w1, w2 = [0.0], [0.0]
    for k in range(length - 1):
        x = early[0] @ x + early[1][:, 0] * (1.0 if k == 1 else 0.0)
        x = late[0] @ x + late[1][:, 0] * (1.0 if k == 0 else 0.0)
        w1.append(x[-2])
        w2.append(x[-1])
    return np.array(w1), np.array(w2)


# ----------------------------------------------------------------------------
# Noise transfer function
# ----------------------------------------------------------------------------

def ntf_denominator(coefficients, responses, taps=20):
    """(1 - z^-1)^2 (1 + L(z) + (alpha - 1) z^-1) as a polynomial in z^-1."""
    c1k1, c2k1k2, alpha = coefficients
    w1, w2 = responses
    loop = c1k1 * w1 + c2k1k2 * w2
    loop[1] += alpha - 1
    den = np.convolve(loop, [1, -2, 1])[:taps]
    den[:3] += [1, -2, 1]
    return den


def ntf(coefficients, responses, w):
    z1 = np.exp(-1j * np.asarray(w))
    den = ntf_denominator(coefficients, responses)
    return (1 - z1) ** 3 / np.polyval(den[::-1], z1)


def ntf_gain(coefficients, responses):
    return np.abs(ntf(coefficients, responses, np.linspace(0, np.pi, 2048))).max()


def inband_noise_db(coefficients, responses, osr=32):
    w = np.linspace(1e-4, np.pi / osr, 400)
    return 10 * np.log10(np.mean(np.abs(ntf(coefficients, responses, w)) ** 2) / osr)


def synthesize(delay=DAC_DELAY, sections=DAC_SECTIONS):
    """c1*k1, c2*k1*k2 and alpha: first the NTF2 denominator matched, then
    in-band noise minimized with the out-of-band gain held."""
    responses = sampled_responses(delay, sections)
    base = ntf_denominator((0, 0, 0), responses)
    columns = [ntf_denominator(unit, responses) - base for unit in np.eye(3)]
    target = np.r_[NTF2_DEN[1:], 0.0]
    start = np.linalg.solve(np.array(columns).T[1:4], target - base[1:4])

    def cost(p):
        poles = np.abs(np.roots(ntf_denominator(p, responses))).max()
        penalty = 200 * max(0, ntf_gain(p, responses) - NTF_MAX_GAIN)
        penalty += 200 * max(0, poles - 0.95)
        return inband_noise_db(p, responses) + penalty

    best = minimize(cost, start, method="Nelder-Mead",
                    options=dict(xatol=1e-4, fatol=1e-3, maxiter=400))
    return best.x, responses


# ----------------------------------------------------------------------------
# Ideal modulator
# ----------------------------------------------------------------------------

def quantize(y):
    """Eight levels, odd multiples of 1/7, thresholds at even ones."""
    level = 2 * np.floor(y * LEVELS / 2) + 1
    return np.clip(level, -LEVELS, LEVELS) / LEVELS


def simulate(u, coefficients=COEFFICIENTS, beta=1.0, delay=DAC_DELAY, sections=DAC_SECTIONS,
             resonator=RESONATOR, tau=DAC_TAU):
    """Output codes (in full scale) for input samples u, one per period, held
    over each period."""
    c1k1, c2k1k2, alpha = coefficients
    a, b, c = loop_matrices(sections, tau, resonator)
    inputs = np.column_stack([-b, c])
    early = step_matrices(a, inputs, delay)
    late = step_matrices(a, inputs, TS - delay)
    x = np.zeros(a.shape[0])
    d_prev = 0.0
    y_prev = 0.0
    out = np.empty(len(u))
    for n, un in enumerate(u):
        y = c1k1 * x[-2] + c2k1k2 * x[-1] + beta * (y_prev - alpha * d_prev)
        d = quantize(y)
        out[n] = d
        x = early[0] @ x + early[1] @ (d_prev, un)
        x = late[0] @ x + late[1] @ (d, un)
        d_prev, y_prev = d, y
    return out


def coherent_tone(length, signal_bin, amplitude, record=1024, settle=0):
    """Samples of a tone that completes signal_bin periods in record samples."""
    n = np.arange(length + settle)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / record + 0.1)


if __name__ == "__main__":
    p, resp = synthesize()
    print("c1*k1 = %.4f" % p[0])
    print("c2*k1*k2 = %.4f" % p[1])
    print("alpha = %.4f" % p[2])
    print("ntf_gain = %.3f" % ntf_gain(p, resp))
    print("inband_ntf_db = %.1f" % inband_noise_db(p, resp))
