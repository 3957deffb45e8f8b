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
from model.blocks import ADDER_FEEDBACK, ADDER_SCALE, ELEMENTS, FULL_SCALE, OSR, TS, coefficients

LEVELS = ELEMENTS
UNITS = LEVELS                     # quantizer input units a full scale
OVERLOAD_UNITS = LEVELS + 1        # beyond this the error exceeds one unit
SEED_NOISE = 11
SEED_JITTER = 23
SEED_INT2 = 31
SEED_ADDER = 37
TRANSFER = TS / 2                  # the adder settles in phi2

# End of calibration: trials of five periods forced to -3 units and one
# decision period, then the release period with both forces at +1 unit.
RELEASE_TRIALS = 4
RELEASE_FORCED = 5
RELEASE_FORCE = -3 / LEVELS
RELEASE_CODE = 4                   # elements 0..3 up

# Overload clear of the logic: after eight full-scale codes in a row, hold
# resets CF in the next two periods' phi1, the first a period after the
# logic reads the eighth code, and the codes read meanwhile are not counted.
OVERLOAD_COUNT = 8
OVERLOAD_CLEAR = 2

# adder near its output limit
TOP_PLATES = 67 / 33               # C1, C2 and error-branch cells against CF's 33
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
        columns = [-self.b, self.c]
        if blocks.noise_int2:
            columns.append(self.e)
        inputs = np.column_stack(columns)
        self.early = loop.step_matrices(self.a, inputs, delay)
        self.late = loop.step_matrices(self.a, inputs, TS - delay)
        self.dac_levels = self._dac_levels(blocks.weights)
        self.thresholds = self._thresholds(blocks.offsets)
        self.limits = self._limits()
        self.c1k1, self.c2k1k2, self.alpha, self.beta = self._adder()

    # ------------------------------------------------------------------------
    # State space
    # ------------------------------------------------------------------------

    def _matrices(self):
        """Line nodes, int1 charge, int1 output (with a lag), int2 charge
        (with a lag), int2 output."""
        blocks, k = self.blocks, self.coefficients
        nodes = self.sections - 1
        lag = blocks.lag1 > 0
        lag2 = blocks.lag2 > 0
        size = nodes + 2 + lag + lag2
        self.charge = nodes
        self.w1 = nodes + 1 if lag else nodes
        self.charge2 = self.w1 + 1
        self.w2 = size - 1
        a = np.zeros((size, size))
        b = np.zeros(size)
        c = np.zeros(size)
        self.e = np.zeros(size)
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
        a[self.charge2, self.w1] = 1 / TS
        self.e[self.charge2] = 1 / TS
        if blocks.leak2:
            a[self.charge2, self.w2] = -blocks.leak2 / blocks.tau2
        if lag2:
            a[self.w2, self.charge2] = 1 / blocks.lag2
            a[self.w2, self.w2] = -1 / blocks.lag2
        return a, b, c

    def _dac_levels(self, weights):
        """DAC output of each thermometer code: elements 0..k-1 up."""
        w = np.asarray(weights, dtype=float)
        if w.shape != (ELEMENTS,) or np.any(w <= 0):
            raise ValueError("seven positive element weights are needed")
        up = np.concatenate([[0.0], np.cumsum(w)])
        return (2 * up - w.sum()) / w.sum()

    def _thresholds(self, offsets):
        """Comparator switching points in halves of y's units, so that the
        ideal ones are the integers -3..3."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (ELEMENTS,):
            raise ValueError("seven comparator offsets are needed")
        return np.arange(ELEMENTS) - ELEMENTS // 2 + offsets / 2

    def _adder(self):
        """Adder coefficients with its loop gain and settling. A finite loop
        gain T scales every charge the adder takes by 1 - 1/T and leaks
        (1 - F)/T of the charge CF keeps, F being CF over the summing node's
        capacitance, and a single-pole loop leaves exp(-2 pi fu t) of each
        step unsettled at the end of phi2."""
        blocks, k = self.blocks, self.coefficients
        gain, keep = 1.0, 1.0
        if blocks.adder_loop_gain:
            gain -= 1 / blocks.adder_loop_gain
            keep -= (1 - ADDER_FEEDBACK) / blocks.adder_loop_gain
        if blocks.adder_ugb:
            gain *= 1 - math.exp(-2 * math.pi * blocks.adder_ugb * TRANSFER)
        return k.c1k1 * gain, k.c2k1k2 * gain, k.alpha * gain / keep, blocks.beta * keep

    def _limits(self):
        """Integrator limits in state units and the adder's in full-scale
        units, infinite where none is given."""
        k = self.coefficients
        limits = np.full(self.a.shape[0], np.inf)
        if self.blocks.v1_limit:
            limits[self.charge] = limits[self.w1] = self.blocks.v1_limit / FULL_SCALE / k.k1
        if self.blocks.v2_limit:
            limits[self.charge2] = limits[self.w2] = self.blocks.v2_limit / FULL_SCALE / (k.k1 * k.k2)
        if not (self.blocks.adder_knee_width > 0 and self.blocks.adder_limit_error > 0):
            raise ValueError("the adder's knee needs a positive width and limit error")
        self.y_limit = self.blocks.y_limit / ADDER_SCALE if self.blocks.y_limit else np.inf
        self.y_knee = self.y_limit * max(1 - KNEE_FOLDS * self.blocks.adder_knee_width, 0.0)
        return limits

    def _adder_output(self, target):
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
        width = self.blocks.adder_knee_width * limit
        at_limit = self.blocks.adder_limit_error * limit
        floor = math.exp(-KNEE_FOLDS)
        scale = at_limit / (1 - floor)
        gain = 1 + TOP_PLATES
        size = abs(target)
        if size >= limit + gain * at_limit:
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
        carry the current of the last trials and of the release period, and
        the integrators and the adder leave reset at zero. In each decision
        period the DAC follows the code that the strobe of the last forced
        period read, int1 one period before the end of its trial; in the
        release period both forces hold it at +1 unit."""
        quiet = [0.0] * (self.early[1].shape[1] - 1)

        def period(x, previous, level):
            x = self.early[0] @ x + self.early[1] @ (previous, *quiet)
            return self.late[0] @ x + self.late[1] @ (level, *quiet)

        # int1 over a trial from reset, as the strobes read it
        trial = np.zeros(self.a.shape[0])
        forced = 0.0
        for _ in range(RELEASE_FORCED - 1):
            trial = period(trial, forced, RELEASE_FORCE)
            forced = RELEASE_FORCE
        y = self.c1k1 * trial[self.w1]
        decide = self.dac_levels[int(np.searchsorted(self.thresholds, y * LEVELS / 2, side="right"))]

        # calibration trials
        x = np.zeros(self.a.shape[0])
        previous = 0.0
        for level in ([RELEASE_FORCE] * RELEASE_FORCED + [decide]) * RELEASE_TRIALS:
            x = period(x, previous, level)
            previous = level

        # release period
        release = self.dac_levels[RELEASE_CODE]
        x = period(x, previous, release)
        x[self.charge:] = 0.0
        return State(x, y=0.0, adder=0.0, dac=release)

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
        if blocks.noise_int2:
            sigma2 = blocks.noise_int2 / FULL_SCALE / k.k1 * np.sqrt(OSR)
            rng_int2 = np.random.default_rng(SEED_INT2 + seed)
            inputs = np.column_stack([inputs, sigma2 * rng_int2.standard_normal(u.size)])
        else:
            inputs = inputs[:, None]
        if blocks.noise_adder:
            rng_adder = np.random.default_rng(SEED_ADDER + seed)
            adder_noise = blocks.noise_adder / ADDER_SCALE * rng_adder.standard_normal(u.size)
        else:
            adder_noise = np.zeros(u.size)

        e0, f0 = self.early
        e1, f1 = self.late
        limits = self.limits
        unlimited = np.all(np.isinf(limits))
        x = state.x.copy()
        stored, adder_prev, dac_prev = state.y, state.adder, state.dac
        c1k1, c2k1k2, alpha, beta = self.c1k1, self.c2k1k2, self.alpha, self.beta
        w1, w2 = self.w1, self.w2
        y_limit, y_knee = self.y_limit, self.y_knee
        thresholds = self.thresholds

        levels = np.empty(u.size)
        ys = np.empty(u.size)
        clipped = np.zeros(u.size, dtype=bool)
        run_length, skipped, cleared = 0, 0, -OVERLOAD_CLEAR
        for n in range(u.size):
            if cleared <= n < cleared + OVERLOAD_CLEAR:
                branch = 0.0
            else:
                branch = beta * (stored - alpha * adder_prev)
            target = c1k1 * x[w1] + c2k1k2 * x[w2] + branch + adder_noise[n]
            if not math.isfinite(target):
                raise LoopError(f"quantizer input not finite at period {n}")
            if abs(target) > y_knee:
                y, stored = self._adder_output(target)
                clipped[n] = abs(target) > y_limit
            else:
                y = stored = target
            code = int(np.searchsorted(thresholds, y * LEVELS / 2, side="right"))
            level = (2 * code - LEVELS) / LEVELS
            dac = self.dac_levels[code]

            # overload clear
            if skipped:
                skipped -= 1
            elif code in (0, LEVELS):
                run_length += 1
                if run_length == OVERLOAD_COUNT:
                    run_length, skipped, cleared = 0, OVERLOAD_CLEAR, n + 2
            else:
                run_length = 0

            x = e0 @ x + f0 @ (dac_prev, *inputs[n])
            if edges is not None:
                x += edge_step * ((dac_prev - dac) * edges[n])
            x = e1 @ x + f1 @ (dac, *inputs[n])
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
        out[self.w1] = self.c1k1
        out[self.w2] = self.c2k1k2
        return phi, first, second, out

    def ntf(self, w):
        """(1 - beta z^-1) / (1 + beta (alpha - 1) z^-1 + P(z)), with P the
        sampled loop from the DAC level to the adder's input sum."""
        phi, first, second, out = self._sampled()
        alpha, beta = self.alpha, self.beta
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
        hold = self.beta * (1 - self.alpha)
        size = phi.shape[0]
        m = np.zeros((size + 1, size + 1))
        m[:size, :size] = phi + np.outer(second, out)
        m[:size, size] = first + second * hold
        m[size, :size] = out
        m[size, size] = hold
        return float(np.abs(np.linalg.eigvals(m)).max())
