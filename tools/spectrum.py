"""In-band SNDR of a one-bit stream with a coherent tone."""

import numpy as np


def sndr_db(bits, tone_bin, band_bins):
    """SNDR over bins 2..band_bins with a Hann window; the tone holds bins tone_bin +- 1."""
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 8 or not 2 < tone_bin < band_bins - 1 or band_bins >= count // 2:
        raise ValueError(f"tone bin {tone_bin} and band {band_bins} do not fit {count} samples")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    band = power[2:band_bins + 1]
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = band.sum() - signal
    if noise <= 0:
        raise ValueError("no noise in band: the stream is not a modulator's")
    return 10 * np.log10(signal / noise)
