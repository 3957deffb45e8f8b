# ============================================================================
# test_model.py                model bench parsing, loop bounds, agreement
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

import characterise
import ngspice_run as ng
import top
from model import blocks, loop, modulator, spectrum
from model.modulator import LEVELS, LoopError, Modulator

# loaded by path, since benches/ is not a package
_spec = importlib.util.spec_from_file_location(
    "loop_model", Path(__file__).resolve().parent.parent / "benches" / "loop_model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CODE = 20


@pytest.fixture(scope="module")
def drawn():
    return Modulator(blocks.as_built(CODE))


# ----------------------------------------------------------------------------
# Block values from the decks' figures
# ----------------------------------------------------------------------------

def dac_figures(conductances, tau, vcm=0.9, vrefn=0.45):
    figures = {}
    for i, g in enumerate(conductances):
        figures[f"element{i}_p"] = -2 * (vcm - vrefn) * g
        figures[f"element{i}_n"] = 2 * (vcm - vrefn) * g
    y = sum(conductances) * blocks.line_admittance(tau, characterise.LINE_FREQUENCY)
    figures["line_re"], figures["line_im"] = y.real, y.imag
    return figures


def test_dac_values_read_back_elements_and_line():
    conductances = np.array([3.570, 3.571, 3.569, 3.570, 3.572, 3.568, 3.570]) * 1e-6
    found, tau = characterise.dac_values(dac_figures(conductances, 1.2e-6), 0.9, 0.45)
    assert found == pytest.approx(conductances, rel=1e-9)
    assert tau == pytest.approx(1.2e-6, rel=1e-6)


def test_dac_values_need_every_element():
    figures = dac_figures([3.57e-6] * 7, 1e-6)
    del figures["element4_n"]
    with pytest.raises(ng.SimulationError):
        characterise.dac_values(figures, 0.9, 0.45)


def test_dac_values_refuse_a_dead_element():
    figures = dac_figures([3.57e-6] * 7, 1e-6)
    figures["element2_p"] = figures["element2_n"] = 0.0
    with pytest.raises(ng.SimulationError):
        characterise.dac_values(figures, 0.9, 0.45)


def int_figures(c1=13.5e-12, lag=20e-9, tau1=0.532e-6, tau2=2.24e-6, g_in=1 / 38e3,
                g_res=1 / 537e3, ugb=12e6, noise=13e-6):
    def put(figures, name, value):
        figures[f"{name}_re"], figures[f"{name}_im"] = value.real, value.imag

    slow, fast = 2 * math.pi * characterise.SLOW, 2 * math.pi * characterise.FAST
    figures = {"f_slow": characterise.SLOW, "f_fast": characterise.FAST, "noise_v": noise}
    put(figures, "h1", 1 / (1j * slow * tau1))
    put(figures, "h2", 1 / (1j * slow * tau2))
    put(figures, "gin", complex(g_in, 1e-9))
    put(figures, "gres", complex(g_res, -1e-10))
    put(figures, "ota", -1j * ugb / characterise.FAST)
    put(figures, "z1_slow", 2 / (1j * slow * c1 * (1 + 1j * slow * lag)))
    put(figures, "z1_fast", 2 / (1j * fast * c1 * (1 + 1j * fast * lag)))
    return figures


def test_int_values_read_back_the_integrators():
    values = characterise.int_values(int_figures())
    assert values["c1"] == pytest.approx(13.5e-12, rel=1e-4)
    assert values["lag1"] == pytest.approx(20e-9, rel=1e-9)
    assert values["tau1"] == pytest.approx(0.532e-6, rel=1e-9)
    assert values["tau2"] == pytest.approx(2.24e-6, rel=1e-9)
    assert values["g_in"] == pytest.approx(1 / 38e3)
    assert values["g_res"] == pytest.approx(1 / 537e3)
    assert values["ugb"] == pytest.approx(12e6)
    assert values["noise"] == 13e-6


def test_int_values_check_the_ac_points():
    figures = int_figures()
    figures["f_fast"] = 316e3
    with pytest.raises(ng.SimulationError):
        characterise.int_values(figures)


def test_int_values_refuse_a_leading_integrator():
    with pytest.raises(ng.SimulationError):
        characterise.int_values(int_figures(lag=-5e-9))


def test_int_values_refuse_missing_noise():
    figures = int_figures()
    del figures["noise_v"]
    with pytest.raises(ng.SimulationError):
        characterise.int_values(figures)


def int2_figures(tau2=2.24e-6, lag2=8e-9, leak2=1e-4):
    figures = {}
    for name, frequency in (("h2", characterise.SLOW), ("h2_fast", characterise.FAST)):
        s = 2j * math.pi * frequency
        h2 = -1 / (s * tau2 * (1 + s * lag2) + leak2)
        figures[f"{name}_re"], figures[f"{name}_im"] = h2.real, h2.imag
    return figures


def test_int2_values_read_back_lag_and_leak():
    lag2, leak2 = characterise.int2_values(int2_figures(), 2.24e-6)
    assert lag2 == pytest.approx(8e-9, rel=1e-6)
    assert leak2 == pytest.approx(1e-4, rel=1e-6)


def test_int2_values_refuse_a_leading_integrator():
    with pytest.raises(ng.SimulationError):
        characterise.int2_values(int2_figures(lag2=-2e-9), 2.24e-6)


def offset_figures(switch_at, vdd=1.8):
    """Bits of the offset run with comparator i high from step switch_at[i]."""
    figures = {}
    for i, first_high in enumerate(switch_at):
        for k in range(characterise.OFFSET_STEPS):
            high = k >= first_high
            figures[f"q{i}_{characterise.OFFSET_LEAD + k}"] = vdd if high else 0.0
    return figures


def test_switching_offsets_take_the_middle_of_the_band():
    steps = characterise.offset_steps()
    middle = characterise.OFFSET_STEPS // 2
    offsets = characterise.switching_offsets(offset_figures([middle] * 6 + [middle + 3]), 1.8)
    assert offsets[0] == pytest.approx(0, abs=1e-12)
    assert offsets[6] == pytest.approx((steps[middle + 2] + steps[middle + 3]) / 2)


def test_switching_offsets_refuse_a_comparator_that_never_switches():
    with pytest.raises(ng.SimulationError):
        characterise.switching_offsets(offset_figures([5] * 6 + [characterise.OFFSET_STEPS]), 1.8)


def test_limits_take_the_smaller_side():
    figures = {"v1_max": 1.77, "v1_min": -1.70, "v2_max": 1.60, "v2_min": -1.74}
    assert characterise.limit_values(figures, "v1", "v2") == [1.70, 1.60]


def test_limits_refuse_an_output_stuck_on_one_side():
    figures = {"v1_max": 1.77, "v1_min": 0.2, "v2_max": 1.60, "v2_min": -1.74}
    with pytest.raises(ng.SimulationError):
        characterise.limit_values(figures, "v1", "v2")


def test_limits_need_both_sides():
    with pytest.raises(ng.SimulationError):
        characterise.limit_values({"y_max": 1.6}, "y")


def ramp_points(width, at_limit, limit=1.7, offset=-4e-4, linear=1 / 2600):
    """Held outputs and virtual-ground errors of a slow ramp into the limit,
    with an offset, a linear error and a knee of the given shape."""
    y = np.concatenate([np.linspace(0, 1.2, 5), np.linspace(1.25, 1.68, 9), [limit] * 3])
    error = offset + linear * y + at_limit * limit * np.exp((y / limit - 1) / width)
    error[-3:] += [0.1, 0.2, 0.3]
    return y, error


def test_knee_fit_reads_back_width_and_limit_error():
    for width, at_limit in ((0.085, 0.08), (0.06, 0.16), (0.10, 0.13)):
        knee = characterise.knee_fit(*ramp_points(width, at_limit), 1.7)
        assert knee.width == pytest.approx(width, rel=1e-3)
        assert knee.at_limit == pytest.approx(at_limit, rel=1e-3)
        assert knee.misfit < 0.1
        assert knee.points >= characterise.KNEE_POINTS


def test_knee_fit_leaves_out_the_points_at_the_limit():
    y, error = ramp_points(0.085, 0.08)
    error[-3:] += 1.0
    knee = characterise.knee_fit(y, error, 1.7)
    assert (knee.width, knee.at_limit) == pytest.approx((0.085, 0.08), rel=1e-3)


def test_knee_fit_stops_where_the_output_falls_back():
    y, error = ramp_points(0.085, 0.08)
    y[-3:] = [1.6, 1.5, 1.55]
    error[-3:] = [0.2, 0.3, 0.4]
    knee = characterise.knee_fit(y, error, 1.7)
    assert (knee.width, knee.at_limit) == pytest.approx((0.085, 0.08), rel=1e-3)


def test_knee_fit_finds_none_without_points_in_the_knee():
    y, error = ramp_points(0.085, 0.08)
    assert characterise.knee_fit(y[:8], error[:8], 1.7) is None
    y[6:] = np.linspace(1.3, 1.0, y.size - 6)
    assert characterise.knee_fit(y, error, 1.7) is None


def test_knee_fit_finds_none_where_the_error_falls_towards_the_limit():
    y, error = ramp_points(0.085, 0.08)
    knee = (y > 1.2) & (y < 1.7)
    error[knee] = 0.2 - error[knee]
    assert characterise.knee_fit(y, error, 1.7) is None


def test_knee_fit_needs_the_linear_error():
    y, error = ramp_points(0.085, 0.08)
    with pytest.raises(ng.SimulationError):
        characterise.knee_fit(y[4:], error[4:], 1.7)


def test_knee_values_read_every_period_of_the_ramp():
    count = len(characterise.knee_ramp()) + 1
    y = np.concatenate([np.linspace(0, 0.8, 3), np.linspace(1.1, 1.68, count - 3)])
    error = 0.08 * 1.7 * np.exp((y / 1.7 - 1) / 0.085)
    figures = {f"knee_y{k}": y[k] for k in range(count)}
    figures.update({f"knee_g{k}": error[k] for k in range(count)})
    knee = characterise.knee_values(figures, 1.7)
    assert (knee.width, knee.at_limit) == pytest.approx((0.085, 0.08), rel=1e-3)
    del figures[f"knee_g{count - 1}"]
    with pytest.raises(ng.SimulationError):
        characterise.knee_values(figures, 1.7)


def test_nominal_code_rounds_to_the_nearest_half_step():
    unit = blocks.TAU1 / 177.14
    tau1_at = {c: (128 + 2 * c) * unit for c in (0, 31, 62)}
    assert blocks.nominal_code(tau1_at) == 25
    assert blocks.nominal_code({c: t * 1.05 for c, t in tau1_at.items()}) == 20


def test_nominal_code_stops_at_the_ends_of_the_bank():
    tau1_at = {0: 1.1 * blocks.TAU1, 31: 1.6 * blocks.TAU1, 62: 2.1 * blocks.TAU1}
    assert blocks.nominal_code(tau1_at) == 0
    tau1_at = {0: 0.4 * blocks.TAU1, 31: 0.6 * blocks.TAU1, 62: 0.8 * blocks.TAU1}
    assert blocks.nominal_code(tau1_at) == 62


def test_line_fit_inverts_the_line():
    for tau in (0.6e-6, 0.98e-6, 1.5e-6):
        lag = -np.angle(blocks.line_admittance(tau, 300e3))
        assert blocks.line_tau(lag, 300e3) == pytest.approx(tau, rel=1e-9)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_drawn_blocks_give_the_loop_coefficients():
    k = blocks.coefficients(blocks.as_built(CODE).changed(c1=14.0e-12, tau2=blocks.TAU2))
    assert k.c1k1 == pytest.approx(0.541, abs=0.001)
    assert k.c2k1k2 == pytest.approx(0.1415, abs=0.001)
    assert k.resonator == pytest.approx(loop.RESONATOR, rel=0.01)
    assert k.input_gain == pytest.approx(loop.INPUT_GAIN)
    assert k.dc_gain == pytest.approx(1.0, abs=0.001)


def test_ntf_matches_the_ideal_loop_without_resonator():
    model = Modulator(blocks.as_built(CODE).changed(g_res=0.0))
    k = model.coefficients
    w = np.linspace(0.05, np.pi, 7)
    reference = loop.ntf((k.c1k1, k.c2k1k2, k.alpha), loop.sampled_responses(), w)
    assert np.abs(model.ntf(w)) == pytest.approx(np.abs(reference), rel=1e-6)


def test_ideal_blocks_run_as_the_ideal_loop(drawn):
    k = drawn.coefficients
    u = loop.coherent_tone(600, 5, 0.5)
    reference = loop.simulate(u, (k.c1k1, k.c2k1k2, k.alpha), resonator=k.resonator)
    assert np.array_equal(drawn.run(u).levels, reference)


def test_element_weights_set_the_dac_levels():
    weights = (1.01, 1, 1, 1, 1, 1, 0.99)
    model = Modulator(blocks.as_built(CODE).changed(weights=weights))
    assert model.dac_levels[0] == pytest.approx(-1)
    assert model.dac_levels[-1] == pytest.approx(1)
    assert model.dac_levels[1] == pytest.approx((2 * 1.01 - 7) / 7)


def test_drawn_loop_is_bounded_at_minus_6_dbfs(drawn):
    run = drawn.run(loop.coherent_tone(4096, 161, 0.5, record=2 ** 15))
    assert bench.bounded("tone", run) is None
    assert run.peak_units < 7
    assert drawn.pole_radius() < 0.9
    assert 1.5 < drawn.ntf_gain() < 2.5


def test_release_state_holds_the_dac_at_plus_one_unit(drawn):
    # both forces hold the DAC at +1 unit through the release period, after
    # decision periods that follow int1 near +5 units, so the line nodes
    # carry a positive level's current with the feedback sign
    state = drawn.release_state()
    assert state.dac == pytest.approx(drawn.dac_levels[4])
    assert state.dac == pytest.approx(1 / 7, abs=0.01)
    assert np.all(state.x[:drawn.charge] < 0)
    assert np.all(state.x[drawn.charge:] == 0)


@pytest.fixture(scope="module")
def slow_hot():
    # slow-hot blocks at the code its whole-circuit calibration loaded (0),
    # about 4 % short on tau1 and 6 % on tau2
    return blocks.as_built(0).changed(
        g_dac=21.26e-6, g_in=22.34e-6, g_res=1.594e-6, c1=11.45e-12, tau2=2.110e-6,
        line_tau=1.18e-6, lag1=29e-9, lag2=10.9e-9, v1_limit=1.556, v2_limit=1.648, y_limit=1.651)


def overload_periods(run):
    over = np.abs(run.y) * LEVELS > bench.OVERLOAD_UNITS
    return int(np.nonzero(over)[0].max()) + 1 if over.any() else 0


def test_overload_clear_ends_the_limit_cycle_after_release(slow_hot, monkeypatch):
    model = Modulator(slow_hot)
    for level in (-0.707, 0.707):
        run = model.run(np.full(2048, level), model.release_state())
        assert bench.bounded("dc", run) is None
        assert overload_periods(run) < 32

    # without the clear the error branch holds the loop in a limit cycle
    monkeypatch.setattr(modulator, "OVERLOAD_COUNT", 10 ** 9)
    run = model.run(np.full(2048, 0.707), model.release_state())
    assert "second half" in bench.bounded("dc", run)


def test_overload_clear_stays_off_for_a_minus_3_dbfs_tone(slow_hot, monkeypatch):
    u = loop.coherent_tone(4096, 3, 0.707, record=4096)
    model = Modulator(slow_hot)
    cleared = model.run(u, model.release_state()).levels
    monkeypatch.setattr(modulator, "OVERLOAD_COUNT", 10 ** 9)
    assert np.array_equal(cleared, model.run(u, model.release_state()).levels)


def test_runaway_loop_is_caught():
    # a fifth of C1 puts the loop's poles outside the unit circle
    runaway = blocks.as_built(CODE)
    runaway = runaway.changed(c1=runaway.c1 / 5, v1_limit=1.7, v2_limit=1.7)
    model = Modulator(runaway)
    assert model.pole_radius() > 1
    run = model.run(np.full(2048, 0.1))
    assert "second half" in bench.bounded("dc", run)


def test_runaway_loop_without_limits_is_caught():
    # the saturated quantizer opens the loop, so the integrators ramp
    runaway = blocks.as_built(CODE)
    run = Modulator(runaway.changed(c1=runaway.c1 / 5)).run(np.full(2048, 0.1))
    assert "still reaches" in bench.bounded("dc", run)
    assert run.peak_units > 1000


def test_non_finite_loop_stops_the_run():
    runaway = blocks.as_built(CODE)
    with pytest.raises(LoopError):
        Modulator(runaway.changed(c1=runaway.c1 / 5)).run(np.full(64, np.nan))


def test_noise_and_jitter_are_seeded():
    model = Modulator(blocks.as_built(CODE).changed(noise=2e-3, jitter=1e-9))
    u = loop.coherent_tone(512, 5, 0.5)
    first, second = model.run(u), model.run(u)
    assert np.array_equal(first.levels, second.levels)
    assert not np.array_equal(first.levels, Modulator(blocks.as_built(CODE)).run(u).levels)


def test_offsets_move_the_thresholds():
    # comparator 4 decides y > 2 units; 0.2 unit of offset moves it to 2.2
    model = Modulator(blocks.as_built(CODE).changed(offsets=(0, 0, 0, 0, 0.2, 0, 0)))
    plain = Modulator(blocks.as_built(CODE))
    y = 2.1 / 7
    assert np.searchsorted(plain.thresholds, y * 7 / 2, side="right") == 5
    assert np.searchsorted(model.thresholds, y * 7 / 2, side="right") == 4


def test_adder_loop_gain_sets_its_leak_and_gain_error():
    drawn = blocks.as_built(CODE)
    model = Modulator(drawn.changed(adder_loop_gain=1000.0))
    k = model.coefficients
    assert model.beta == pytest.approx(1 - (1 - blocks.ADDER_FEEDBACK) / 1000)
    assert model.c1k1 == pytest.approx(k.c1k1 * 0.999)
    assert model.beta * model.alpha == pytest.approx(k.alpha * 0.999)


def test_int2_lag_and_leak_keep_the_loop_bounded(drawn):
    model = Modulator(blocks.as_built(CODE).changed(lag2=10e-9, leak2=1e-3))
    assert model.a.shape[0] == drawn.a.shape[0] + 1
    assert model.pole_radius() == pytest.approx(drawn.pole_radius(), abs=0.01)
    assert model.pole_radius() != drawn.pole_radius()
    run = model.run(loop.coherent_tone(4096, 161, 0.5, record=2 ** 15))
    assert bench.bounded("tone", run) is None


def test_int2_and_adder_noise_are_seeded():
    model = Modulator(blocks.as_built(CODE).changed(noise_int2=2e-3, noise_adder=5e-3))
    u = loop.coherent_tone(512, 5, 0.5)
    first, second = model.run(u), model.run(u)
    assert np.array_equal(first.levels, second.levels)
    assert not np.array_equal(first.levels, Modulator(blocks.as_built(CODE)).run(u).levels)


# ----------------------------------------------------------------------------
# Agreement with a transistor record
# ----------------------------------------------------------------------------

def record_length():
    return int(round(top.STEPS[-1][0] / top.TS)) + top.SETTLE + top.MEAN + 4


def limited_blocks(code):
    return blocks.as_built(code).changed(v1_limit=1.6, v2_limit=1.6, y_limit=1.6)


def test_model_reads_the_steps_within_the_agreement_limit():
    # The release at the top code overloads the loop for a few periods at
    # -0.6 FS, which the first window still sees.
    levels = top.model_levels(limited_blocks(CODE), record_length())
    first, *others = top.dc_errors(levels)
    assert abs(first) < 1
    for error in others:
        assert abs(error) < 0.5


def test_agreement_of_the_model_with_itself_is_zero():
    levels = top.model_levels(blocks.as_built(CODE), record_length())
    assert max(top.model_errors(levels, blocks.as_built(CODE))) == 0


def test_agreement_reads_a_shifted_step():
    levels = top.model_levels(blocks.as_built(CODE), record_length())
    start = int(round(top.STEPS[1][0] / top.TS)) + top.SETTLE
    shifted = levels.copy()
    # one period in eight moved up by two levels: 2/8 of a level, 25/7 % FS
    shifted[start:start + top.MEAN:8] += 2
    errors = top.model_errors(shifted, blocks.as_built(CODE))
    assert errors[0] == 0 and errors[2] == 0
    assert errors[1] == pytest.approx(100 * 2 / 8 / 7)


def test_agreement_needs_model_levels_in_every_window():
    levels = top.model_levels(blocks.as_built(CODE), record_length())
    early = [(5e-6, -0.6)] + top.STEPS[1:]
    with pytest.raises(spectrum.RecordError):
        top.dc_errors(np.where(np.arange(levels.size) < 64, np.nan, levels), early)


def test_model_starts_at_the_first_conversion_period():
    # ready rises 60.1 periods after the reset release at 2 us, mid-period 66
    assert top.first_period(60.1092) == 67
    levels = top.model_levels(blocks.as_built(CODE), record_length(), first=67)
    assert np.all(np.isnan(levels[:67])) and np.all(np.isfinite(levels[67:]))


def test_agreement_refuses_a_short_record():
    with pytest.raises(spectrum.RecordError):
        top.model_errors(np.zeros(300), blocks.as_built(CODE))


def codes_table(levels, code, vdd=1.8):
    """A wrdata table of the top bench: four points a period, T0..T6 then
    TRIM0..TRIM5, each as a (time, value) pair."""
    rows = []
    for n, level in enumerate(np.repeat(levels, 4)):
        up = (int(level) + 7) // 2
        values = [vdd if i < up else 0.0 for i in range(7)]
        values += [vdd if code >> j & 1 else 0.0 for j in range(6)]
        rows.append(" ".join(f"{n * 78.125e-9:.6e} {v:.3f}" for v in values))
    return "\n".join(rows) + "\n"


def test_top_prints_the_agreement_at_the_loaded_code(tmp_path, capsys):
    levels = top.model_levels(limited_blocks(CODE), record_length())
    levels[np.isnan(levels)] = 1
    shifted = levels.copy()
    start = int(round(top.STEPS[2][0] / top.TS)) + top.SETTLE
    shifted[start:start + top.MEAN:4] -= 2
    (tmp_path / "codes.txt").write_text(codes_table(shifted, CODE))
    asked = []

    def blocks_at(code):
        asked.append(code)
        return limited_blocks(code).changed(noise=1e-3, jitter=1e-9)

    top.report(spectrum.load_codes(tmp_path / "codes.txt"), 1.8, blocks_at)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert asked == [CODE]
    assert int(figures["trim_code"]) == CODE
    assert float(figures["model_error_pct"]) == pytest.approx(100 * 2 / 4 / 7, abs=1e-3)


# ----------------------------------------------------------------------------
# Adder at its limit and DC overload
# ----------------------------------------------------------------------------

LIMITED = dict(v1_limit=1.56, v2_limit=1.65, y_limit=1.65)


@pytest.fixture(scope="module")
def limited():
    return Modulator(blocks.as_built(CODE).changed(**LIMITED))


def test_adder_limit_leaves_a_minus_6_dbfs_tone_alone(drawn, limited):
    u = loop.coherent_tone(4096, 161, 0.5, record=2 ** 15)
    assert np.array_equal(limited.run(u).levels, drawn.run(u).levels)


def test_adder_loses_charge_below_its_limit(limited):
    limit = limited.y_limit
    targets = np.linspace(limited.y_knee, limit * 1.2, 40)[1:]
    outputs, stored = np.array([limited._adder_output(t) for t in targets]).T
    assert np.all(np.diff(outputs) > 0)
    assert np.all(outputs < targets) and np.all(outputs <= limit)
    assert np.all(stored > outputs)
    assert limited._adder_output(-targets[5]) == pytest.approx([-outputs[5], -stored[5]])


def test_adder_keeps_a_third_of_the_excess_at_its_limit(limited):
    limit = limited.y_limit
    output, stored = limited._adder_output(2 * limit)
    assert output == limit
    assert stored == pytest.approx(limit + limit * 33 / 100)


def test_adder_knee_comes_from_the_blocks(limited):
    blocks_default = blocks.as_built(CODE)
    assert (blocks_default.adder_knee_width, blocks_default.adder_limit_error) == (0.085, 0.08)
    steep = Modulator(blocks.as_built(CODE).changed(adder_knee_width=0.06, adder_limit_error=0.16,
                                                    **LIMITED))
    limit = steep.y_limit
    assert steep.y_knee == pytest.approx(limit * (1 - 8 * 0.06))
    for target in (0.8 * limit, 0.95 * limit, 1.1 * limit):
        output, stored = steep._adder_output(target)
        error = 0.16 * limit * (math.exp((output - limit) / (0.06 * limit)) - math.exp(-8)) / (1 - math.exp(-8))
        assert stored - output == pytest.approx(error, abs=1e-9)
        assert output + (1 + 67 / 33) * error == pytest.approx(target, abs=1e-9)
    assert steep._adder_output(0.95 * limit)[0] != pytest.approx(limited._adder_output(0.95 * limit)[0])


def test_adder_error_at_the_limit_sets_where_the_output_stops():
    for at_limit in (0.05, 0.16):
        model = Modulator(blocks.as_built(CODE).changed(adder_limit_error=at_limit, **LIMITED))
        limit = model.y_limit
        edge = limit * (1 + (1 + 67 / 33) * at_limit)
        assert model._adder_output(edge * 0.999)[0] < limit
        assert model._adder_output(edge * 1.001) == pytest.approx(
            (limit, limit + (edge * 1.001 - limit) * 33 / 100))


def test_adder_knee_needs_a_width_and_an_error():
    for shape in (dict(adder_knee_width=0.0), dict(adder_limit_error=-0.01)):
        with pytest.raises(ValueError):
            Modulator(blocks.as_built(CODE).changed(**shape, **LIMITED))


def test_limited_loop_holds_the_tone_peak_as_dc(limited):
    assert bench.holds_dc(limited, 10 ** (bench.OVERLOAD_DBFS / 20))
    assert bench.dc_bounded(limited) > 0.75


def test_dc_range_of_a_runaway_loop_is_zero():
    runaway = blocks.as_built(CODE)
    runaway = runaway.changed(c1=runaway.c1 / 5, **LIMITED)
    assert bench.dc_bounded(Modulator(runaway), steps=3) == 0
