# ============================================================================
# test_spectrum.py             FFT and SNDR code against known answers
# ============================================================================

import numpy as np
import pytest

from model import loop, spectrum

N = 1024
BIN = 5


def tone(amplitude, signal_bin=BIN, n=N, phase=0.3):
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * signal_bin * k / n + phase)


def white(sigma, n=N, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, n)


def expected_snr_db(amplitude, sigma, n=N):
    """Sine power against the white-noise share of the scored bins."""
    band_bins = int(n * spectrum.BAND / spectrum.FS)
    noise_bins = band_bins - spectrum.DC_BINS - (2 * spectrum.SIGNAL_BINS + 1)
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / n))


# ----------------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------------

def test_tone_in_white_noise_reads_its_snr():
    readings = [spectrum.sndr_db(tone(0.5) + white(1e-3, seed=s), BIN) for s in range(40)]
    assert np.mean(readings) == pytest.approx(expected_snr_db(0.5, 1e-3), abs=0.5)


def test_twice_the_amplitude_reads_6_db_more():
    noise = white(1e-3)
    low = spectrum.sndr_db(tone(0.25) + noise, BIN)
    high = spectrum.sndr_db(tone(0.5) + noise, BIN)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_twice_the_noise_reads_6_db_less():
    quiet = spectrum.sndr_db(tone(0.5) + white(1e-3), BIN)
    loud = spectrum.sndr_db(tone(0.5) + white(2e-3), BIN)
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def test_harmonic_in_band_counts_as_distortion():
    clean = spectrum.sndr_db(tone(0.5) + white(1e-4), BIN)
    distorted = spectrum.sndr_db(tone(0.5) + tone(5e-3, 3 * BIN) + white(1e-4), BIN)
    assert distorted == pytest.approx(40.0, abs=0.5)
    assert clean > distorted + 20


def test_harmonic_out_of_band_is_not_counted():
    clean = spectrum.sndr_db(tone(0.5) + white(1e-4), BIN)
    outside = spectrum.sndr_db(tone(0.5) + tone(0.05, 40) + white(1e-4), BIN)
    assert outside == pytest.approx(clean, abs=0.3)


def test_offset_is_not_counted():
    base = spectrum.sndr_db(tone(0.5) + white(1e-4), BIN)
    shifted = spectrum.sndr_db(tone(0.5) + white(1e-4) + 0.1, BIN)
    assert shifted == pytest.approx(base, abs=0.01)


# ----------------------------------------------------------------------------
# Ideal loop: short records against long ones
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def coefficients():
    return loop.synthesize()[0]


def test_short_hann2_records_track_long_record_sqnr(coefficients):
    long_length = 2 ** 15
    u = loop.coherent_tone(long_length, BIN * long_length // N, 0.5, record=long_length)
    reference = spectrum.sndr_db(loop.simulate(u, coefficients), BIN * long_length // N)

    # Tones above bin 9 hide the top of the band inside their own bins.
    readings = []
    for signal_bin in (5, 7, 9):
        u = loop.coherent_tone(N, signal_bin, 0.5, settle=200)
        codes = loop.simulate(u, coefficients)[200:]
        readings.append(spectrum.sndr_db(codes, signal_bin))
    assert min(readings) > reference - 3
    assert max(readings) < reference + 3
    assert min(readings) > 78


def test_rectangular_window_would_not_read_the_loop(coefficients):
    u = loop.coherent_tone(N, BIN, 0.5, settle=200)
    codes = loop.simulate(u, coefficients)[200:]
    spectrum_rect = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    band = int(N * spectrum.BAND / spectrum.FS)
    bins = np.arange(spectrum_rect.size)
    signal = np.abs(bins - BIN) <= spectrum.SIGNAL_BINS
    noise = (bins > spectrum.DC_BINS) & (bins <= band) & ~signal
    rect_db = 10 * np.log10(spectrum_rect[signal].sum() / spectrum_rect[noise].sum())
    assert spectrum.sndr_db(codes, BIN) > rect_db


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("signal_bin", [2, 4, 14, 40, 200])
def test_signal_bin_outside_the_band_fails(signal_bin):
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(tone(0.5, signal_bin) + white(1e-3), signal_bin)


def test_short_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(tone(0.5, n=32), BIN)


def test_non_finite_record_fails():
    x = tone(0.5) + white(1e-3)
    x[100] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(x, BIN)


def test_constant_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(np.ones(N), BIN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        spectrum.load_codes(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.load_codes(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1.8 0 0\n1e-9 1.8 0 nope\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.load_codes(path)


def test_ragged_table_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1.8 0 0\n1e-9 1.8 0\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.load_codes(path)
