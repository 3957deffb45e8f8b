# ============================================================================
# spectrum.py                  windowed FFT and SNDR of modulator records
# ============================================================================

import numpy as np

FS = 3.2e6
BAND = 50e3
SIGNAL_BINS = 3                # Hann-squared main lobe, each side
DC_BINS = 2                    # leakage of an offset


class RecordError(ValueError):
    """A record that cannot be scored."""


def check_record(record, length=None):
    x = np.asarray(record, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise RecordError(f"record has {x.size} samples")
    if length is not None and x.size != length:
        raise RecordError(f"record has {x.size} samples, expected {length}")
    if not np.all(np.isfinite(x)):
        raise RecordError("record holds non-finite samples")
    if np.ptp(x) == 0:
        raise RecordError("record is constant")
    return x


def hann2(n):
    """Periodic Hann window, squared."""
    k = np.arange(n)
    return (0.5 - 0.5 * np.cos(2 * np.pi * k / n)) ** 2


def power_spectrum(record):
    x = check_record(record)
    spectrum = np.fft.rfft((x - x.mean()) * hann2(x.size))
    return np.abs(spectrum) ** 2


def band_powers(record, signal_bin, fs=FS, band=BAND, signal_bins=SIGNAL_BINS, dc_bins=DC_BINS):
    """Signal power in signal_bin +/- signal_bins, and the noise and
    distortion power in every other bin of the band above dc_bins."""
    x = check_record(record)
    n = x.size
    band_bins = int(np.floor(band / fs * n))
    if not (dc_bins <= signal_bin - signal_bins and signal_bin + signal_bins <= band_bins):
        raise RecordError(f"signal bin {signal_bin} not inside the band of {band_bins} bins")

    power = power_spectrum(x)
    bins = np.arange(power.size)
    signal = np.abs(bins - signal_bin) <= signal_bins
    noise = (bins > dc_bins) & (bins <= band_bins) & ~signal

    signal_power = power[signal].sum()
    noise_power = power[noise].sum()
    if noise_power <= 0:
        raise RecordError("no noise in the band")
    return signal_power, noise_power


def sndr_db(record, signal_bin, fs=FS, band=BAND):
    """SNDR of a coherent record: signal in signal_bin +/- 3 bins, noise and
    distortion in every other bin of the band above the DC leakage."""
    signal_power, noise_power = band_powers(record, signal_bin, fs, band)
    return 10 * np.log10(signal_power / noise_power)


def load_codes(path, column=1):
    """Codes from a whitespace table; any line that is not numbers fails."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number row: {line.strip()!r}")
    if not rows:
        raise RecordError(f"{path}: empty")
    widths = {len(r) for r in rows}
    if len(widths) != 1 or column >= widths.pop():
        raise RecordError(f"{path}: ragged or too narrow table")
    return np.array(rows)
