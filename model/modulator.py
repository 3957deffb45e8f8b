# ============================================================================
# modulator.py                 loop model with block errors, noise, limits
# ============================================================================
# The states of model/loop.py, with int1's charge and its lagging output kept
# apart when OTA1's lag is given. Signals are in full-scale units and the
# quantizer input y in units of 1/7 FS.

import math
from dataclasses import dataclass

import numpy as np

from model import loop
from model.blocks import ADDER_SCALE, ELEMENTS, FULL_SCALE, OSR, TS, coefficients

LEVELS = ELEMENTS
UNITS = LEVELS                     # quantizer input units a full scale
OVERLOAD_UNITS = LEVELS + 1        # beyond this the error exceeds one unit
SEED_NOISE = 11
SEED_JITTER = 23

# End of calibration: trials of five periods forced to -3 units and one
# decision period, then the release period. The adder is held at zero in
# decision and release, so the DAC follows y = 0 at -1 unit.
RELEASE_TRIALS = 4
RELEASE_FORCED = 5
RELEASE_FORCE = -3 / LEVELS
RELEASE_LEVEL = -1 / LEVELS

# Adder near its output limit, from slow and fast ramps of the adder alone.
# Typical and slow-cold share this shape. Slow-hot loses more near the limit
# and fast-cold less, so the model understates slow-hot's overload margin and
# overstates fast-cold's, where a plain clip already holds DC inputs to 0.86 FS.
TOP_PLATES = 67 / 33               # C1, C2 and error-branch cells against CF's 33
KNEE_WIDTH = 0.085                 # of the limit, e-fold of the virtual-ground error
LIMIT_ERROR = 0.08                 # of the limit, virtual-ground error at the limit
KNEE_FOLDS = 8                     # the error is left out below the limit less 8 widths


class LoopError(RuntimeError):
    """The loop ran away or left its states non-finite."""


@dataclass
class State:
    x: np.ndarray
    y: float = 0.0                 # charge on CF after the previous transfer, in units of y
    adder: float = 0.0             # previous level seen by the adder's error branch
    dac: float = 0.0               # previous DAC output


@dataclass
class Run:
    levels: np.ndarray             # output levels, full-scale units
    y: np.ndarray                  # quantizer input, full-scale units
    clipped: np.ndarray            # periods with a block at its limit

    @property
    def peak_units(self):
        return float(np.abs(self.y).max() * UNITS)


class Modulator:
    def __init__(self, blocks, delay=loop.DAC_DELAY, sections=loop.DAC_SECTIONS):
        if sections < 2:
            raise ValueError("the line needs two sections or more")
        self.blocks = blocks
        self.delay = delay
        self.sections = sections
        self.coefficients = coefficients(blocks)
        self.a, self.b, self.c = self._matrices()
        inputs = np.column_stack([-self.b, self.c])
        self.early = loop.step_matrices(self.a, inputs, delay)
        self.late = loop.step_matrices(self.a, inputs, TS - delay)
        self.dac_levels = self._dac_levels(blocks.weights)
        self.limits = self._limits()

    # ------------------------------------------------------------------------
    # State space
    # ------------------------------------------------------------------------

    def _matrices(self):
        """Line nodes, int1 charge, int1 output (with a lag), int2 output."""
        blocks, k = self.blocks, self.coefficients
        nodes = self.sections - 1
        lag = blocks.lag1 > 0
        size = nodes + (3 if lag else 2)
        self.charge = nodes
        self.w1 = nodes + 1 if lag else nodes
        self.w2 = size - 1
        a = np.zeros((size, size))
        b = np.zeros(size)
        c = np.zeros(size)
        rate = self.sections ** 2 / blocks.line_tau
        for i in range(nodes):
            a[i, i] = -2 * rate
            if i > 0:
                a[i, i - 1] = rate
            if i < nodes - 1:
                a[i, i + 1] = rate
        b[0] = rate
        a[self.charge, nodes - 1] = self.sections / TS
        a[self.charge, self.w2] = -k.resonator / TS
        c[self.charge] = k.input_gain / TS
        if lag:
            a[self.w1, self.charge] = 1 / blocks.lag1
            a[self.w1, self.w1] = -1 / blocks.lag1
        a[self.w2, self.w1] = 1 / TS
        return a, b, c

    def _dac_levels(self, weights):
        """DAC output of each thermometer code: elements 0..k-1 up."""
        w = np.asarray(weights, dtype=float)
        if w.shape != (ELEMENTS,) or np.any(w <= 0):
            raise ValueError("seven positive element weights are needed")
        up = np.concatenate([[0.0], np.cumsum(w)])
        return (2 * up - w.sum()) / w.sum()

    def _limits(self):
        """Integrator limits in state units and the adder's in full-scale
        units, infinite where none is given."""
        k = self.coefficients
        limits = np.full(self.a.shape[0], np.inf)
        if self.blocks.v1_limit:
            limits[self.charge] = limits[self.w1] = self.blocks.v1_limit / FULL_SCALE / k.k1
        if self.blocks.v2_limit:
            limits[self.w2] = self.blocks.v2_limit / FULL_SCALE / (k.k1 * k.k2)
        self.y_limit = self.blocks.y_limit / ADDER_SCALE if self.blocks.y_limit else np.inf
        self.y_knee = self.y_limit * (1 - KNEE_FOLDS * KNEE_WIDTH)
        return limits

    def _adder(self, target):
        """Output and charge kept on CF for a transfer whose charge alone
        would take the output to target.

        Near its limit the adder OTA loses gain, and its virtual ground moves
        by an error e that rises steeply with the output. The top plates hold
        that error at the end of the transfer and are reset in the next
        sampling phase, so each period loses TOP_PLATES * e, while CF keeps
        y + e for the next transfer. At the hard limit CF keeps a third of the
        excess. A plain clip, with no loss below the limit, winds the error
        branch up and can hold the loop in overload after a large step, which
        the transistors leave."""
        limit = self.y_limit
        width = KNEE_WIDTH * limit
        floor = math.exp(-KNEE_FOLDS)
        scale = LIMIT_ERROR * limit / (1 - floor)
        gain = 1 + TOP_PLATES
        size = abs(target)
        if size >= limit + gain * LIMIT_ERROR * limit:
            y = limit
            error = (size - limit) / gain
        else:
            # Newton from the limit, where the residual is positive and convex
            y = limit
            for _ in range(60):
                error = scale * (math.exp((y - limit) / width) - floor)
                residual = y + gain * error - size
                if residual < 1e-12:
                    break
                y -= residual / (1 + gain * (error / width + scale * floor / width))
        return math.copysign(y, target), math.copysign(y + error, target)

    def reset_state(self):
        return State(np.zeros(self.a.shape[0]))

    def release_state(self):
        """States at the first conversion period after calibration. The lines
        carry the last trials' forced current, and the integrators and the
        adder leave reset at zero."""
        forced = [RELEASE_FORCE] * RELEASE_FORCED + [RELEASE_LEVEL]
        levels = forced * RELEASE_TRIALS + [RELEASE_LEVEL]
        x = np.zeros(self.a.shape[0])
        previous = 0.0
        for level in levels:
            x = self.early[0] @ x + self.early[1] @ (previous, 0.0)
            x = self.late[0] @ x + self.late[1] @ (level, 0.0)
            previous = level
        x[self.charge:] = 0.0
        return State(x, y=0.0, adder=0.0, dac=previous)

    # ------------------------------------------------------------------------
    # Time run
    # ------------------------------------------------------------------------

    def run(self, u, state=None, seed=0):
        """Levels and quantizer inputs for input samples u, one a period."""
        blocks, k = self.blocks, self.coefficients
        state = state or self.reset_state()
        u = np.asarray(u, dtype=float)
        rng_noise = np.random.default_rng(SEED_NOISE + seed)
        rng_jitter = np.random.default_rng(SEED_JITTER + seed)
        sigma = blocks.noise / FULL_SCALE * np.sqrt(OSR)
        inputs = u + sigma * rng_noise.standard_normal(u.size) if sigma else u
        edges = blocks.jitter * rng_jitter.standard_normal(u.size) if blocks.jitter else None
        edge_step = -self.b

        e0, f0 = self.early
        e1, f1 = self.late
        limits = self.limits
        unlimited = np.all(np.isinf(limits))
        x = state.x.copy()
        stored, adder_prev, dac_prev = state.y, state.adder, state.dac
        c1k1, c2k1k2, alpha, beta = k.c1k1, k.c2k1k2, k.alpha, blocks.beta
        w1, w2 = self.w1, self.w2
        y_limit, y_knee = self.y_limit, self.y_knee

        levels = np.empty(u.size)
        ys = np.empty(u.size)
        clipped = np.zeros(u.size, dtype=bool)
        for n in range(u.size):
            target = c1k1 * x[w1] + c2k1k2 * x[w2] + beta * (stored - alpha * adder_prev)
            if not math.isfinite(target):
                raise LoopError(f"quantizer input not finite at period {n}")
            if abs(target) > y_knee:
                y, stored = self._adder(target)
                clipped[n] = abs(target) > y_limit
            else:
                y = stored = target
            code = int(np.clip(np.floor(y * LEVELS / 2) + LEVELS // 2 + 1, 0, LEVELS))
            level = (2 * code - LEVELS) / LEVELS
            dac = self.dac_levels[code]
            x = e0 @ x + f0 @ (dac_prev, inputs[n])
            if edges is not None:
                x += edge_step * ((dac_prev - dac) * edges[n])
            x = e1 @ x + f1 @ (dac, inputs[n])
            if not unlimited:
                over = np.abs(x) > limits
                if over.any():
                    x = np.clip(x, -limits, limits)
                    clipped[n] = True
            levels[n], ys[n] = level, y
            adder_prev, dac_prev = level, dac
        return Run(levels, ys, clipped)

    # ------------------------------------------------------------------------
    # Linear loop
    # ------------------------------------------------------------------------
    # Between samples x[n+1] = phi x[n] + first d[n-1] + second d[n], and the
    # adder adds beta*(y[n-1] - alpha*d[n-1]) to out @ x[n].

    def _sampled(self):
        phi = self.late[0] @ self.early[0]
        first = self.late[0] @ self.early[1][:, 0]
        second = self.late[1][:, 0]
        out = np.zeros(self.a.shape[0])
        out[self.w1] = self.coefficients.c1k1
        out[self.w2] = self.coefficients.c2k1k2
        return phi, first, second, out

    def ntf(self, w):
        """(1 - beta z^-1) / (1 + beta (alpha - 1) z^-1 + P(z)), with P the
        sampled loop from the DAC level to the adder's input sum."""
        phi, first, second, out = self._sampled()
        alpha, beta = self.coefficients.alpha, self.blocks.beta
        eye = np.eye(phi.shape[0])
        result = []
        for omega in np.atleast_1d(w):
            z = np.exp(1j * omega)
            loop_gain = -out @ np.linalg.solve(z * eye - phi, second + first / z)
            result.append((1 - beta / z) / (1 + beta * (alpha - 1) / z + loop_gain))
        return np.array(result)

    def ntf_gain(self, points=1024):
        """Largest NTF magnitude above the band."""
        w = np.linspace(np.pi / OSR, np.pi, points)
        return float(np.abs(self.ntf(w)).max())

    def pole_radius(self):
        """Largest closed-loop pole radius with the quantizer as unity gain,
        states x[n] and y[n-1]."""
        phi, first, second, out = self._sampled()
        hold = self.blocks.beta * (1 - self.coefficients.alpha)
        size = phi.shape[0]
        m = np.zeros((size + 1, size + 1))
        m[:size, :size] = phi + np.outer(second, out)
        m[:size, size] = first + second * hold
        m[size, :size] = out
        m[size, size] = hold
        return float(np.abs(np.linalg.eigvals(m)).max())
