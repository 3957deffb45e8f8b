# ============================================================================
# test_codes.py                output decoding and DC transfer of the benches
# ============================================================================

import numpy as np
import pytest

import codes
import overload_post
import top
from model.spectrum import RecordError

VDD = 1.8


def table_of(levels, trim):
    """A wrdata-like table: each row holds (time, value) for T0..T6 and TRIM0..TRIM5."""
    rows = []
    for n, (level, code) in enumerate(zip(levels, trim)):
        up = (level + 7) // 2
        bits = [VDD if i < up else 0.0 for i in range(7)]
        bits += [VDD if code >> j & 1 else 0.0 for j in range(6)]
        row = []
        for value in bits:
            row += [n * 78.125e-9, value]
        rows.append(row)
    return np.array(rows)


def test_levels_and_trim_decode():
    levels = [-7, -5, -3, -1, 1, 3, 5, 7]
    trim = [0, 1, 2, 5, 24, 31, 62, 33]
    _, decoded, decoded_trim = codes.codes_from_table(table_of(levels, trim), VDD)
    assert list(decoded) == levels
    assert list(decoded_trim) == trim


def test_trim_bit_order_matters():
    _, _, low = codes.codes_from_table(table_of([1], [1]), VDD)
    _, _, high = codes.codes_from_table(table_of([1], [32]), VDD)
    assert (low[0], high[0]) == (1, 32)


def test_narrow_table_fails():
    with pytest.raises(RecordError):
        codes.codes_from_table(np.zeros((4, 20)), VDD)


def test_period_samples_take_one_point_a_period():
    levels = np.arange(40)
    assert list(codes.period_samples(levels)) == list(range(codes.PHASE, 40, codes.GRID))


# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------

def steps_record(values, per_step=None):
    """Period levels that hold each step's value from its start on."""
    length = int(round(top.STEPS[-1][0] / top.TS)) + top.SETTLE + top.MEAN + 5
    out = np.zeros(length)
    for (start, _), value in zip(top.STEPS, values):
        out[int(round(start / top.TS)):] = value
    return out


def test_exact_transfer_reads_zero_error():
    record = steps_record([7 * level for _, level in top.STEPS])
    assert max(abs(e) for e in top.dc_errors(record)) < 1e-9


def test_swapped_sign_reads_large_error():
    record = steps_record([-7 * level for _, level in top.STEPS])
    errors = top.dc_errors(record)
    assert errors[0] == pytest.approx(120.0)
    assert errors[2] == pytest.approx(-90.0)


def test_half_gain_reads_half_the_input():
    record = steps_record([3.5 * level for _, level in top.STEPS])
    errors = top.dc_errors(record)
    assert errors[0] == pytest.approx(30.0)
    assert errors[1] == pytest.approx(0.0)


def test_cut_record_fails():
    with pytest.raises(RecordError):
        top.dc_errors(np.zeros(100))


def test_overload_recovery_ends_with_the_last_full_scale_run():
    levels = np.array([1, 1] + [-7] * 9 + [-3, -7, -7, -5] + [-7, -7, -7] + [-5, -7] * 20)
    # the run of three ends at index 18, sixteen periods after the first two
    assert overload_post.recovery(levels, 2) == 16


def test_overload_recovery_is_zero_without_a_run():
    levels = np.array([-5, -7, -7, -5, -7, -3] * 10)
    assert overload_post.recovery(levels, 0) == 0
