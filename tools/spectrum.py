"""In-band SNDR and HD3 of a one-bit stream with a coherent tone."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

# A coherent tone under a Hann window fills exactly its own bin and the two
# beside it. DC leaks into bin 1 the same way, so the band starts at bin 2.
TONE_SIDE_BINS = 1
FIRST_BAND_BIN = 2


@dataclass
class Tone:
    sndr_db: float
    hd3_dbc: float


def read_bits(path):
    """Bits of a model or bench file, one '0' or '1' a line, as +1 and -1."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bit file {path}")
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text not in ("0", "1"):
                raise ValueError(f"{path}:{number}: expected 0 or 1, got {text!r}")
            bits.append(1.0 if text == "1" else -1.0)
    if not bits:
        raise ValueError(f"{path} holds no bits")
    return np.array(bits)


def density_fs(bits, start, count):
    """Mean of +1/-1 bits over count bits from start, so 0.25 FS DC gives 0.25."""
    bits = np.asarray(bits, dtype=float)
    if start < 0 or len(bits) < start + count:
        raise ValueError(f"{len(bits)} bits, need {start + count}")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be +1 or -1")
    return float(bits[start:start + count].mean())


def coherent_bin(frequency, fs, points):
    """The odd FFT bin nearest to frequency, so the tone has no common factor with 2^n points."""
    nearest = int(round(frequency * points / fs))
    return nearest if nearest % 2 else nearest + (1 if frequency * points / fs > nearest else -1)


def _power(bits, tone_bin, band_bins):
    """Hann-windowed power spectrum, after checking that the tone is where it was put."""
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 8 or not FIRST_BAND_BIN + TONE_SIDE_BINS <= tone_bin < band_bins - TONE_SIDE_BINS \
            or band_bins >= count // 2:
        raise ValueError(f"tone bin {tone_bin} and band {band_bins} do not fit {count} samples")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2

    # Refuse a stream whose largest in-band line is not the tone, because a
    # tone in the wrong bin would otherwise count as noise.
    peak = FIRST_BAND_BIN + int(np.argmax(power[FIRST_BAND_BIN:band_bins + 1]))
    if abs(peak - tone_bin) > TONE_SIDE_BINS:
        raise ValueError(f"the largest in-band line is in bin {peak}, not at the tone's bin {tone_bin}")
    return power


def _lines(power, center):
    return power[center - TONE_SIDE_BINS:center + TONE_SIDE_BINS + 1].sum()


def sndr_db(bits, tone_bin, band_bins):
    """SNDR over bins 2..band_bins with a Hann window; the tone holds bins tone_bin +- 1."""
    power = _power(bits, tone_bin, band_bins)
    signal = _lines(power, tone_bin)
    noise = power[FIRST_BAND_BIN:band_bins + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in band: the stream is not a modulator's")
    return float(10 * np.log10(signal / noise))


def tone(bits, tone_bin, band_bins):
    """SNDR and HD3 of one coherent tone, whose third harmonic must fall in band."""
    harmonic = 3 * tone_bin
    if harmonic + TONE_SIDE_BINS > band_bins:
        raise ValueError(f"the third harmonic of bin {tone_bin} falls out of the band of {band_bins} bins")
    power = _power(bits, tone_bin, band_bins)
    signal = _lines(power, tone_bin)
    noise = power[FIRST_BAND_BIN:band_bins + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in band: the stream is not a modulator's")
    return Tone(sndr_db=float(10 * np.log10(signal / noise)),
                hd3_dbc=float(10 * np.log10(_lines(power, harmonic) / signal)))


def worst_sndr(results):
    """Name and SNDR of the lowest SNDR in a {name: Tone} mapping."""
    if not results:
        raise ValueError("no tones")
    name = min(results, key=lambda key: results[key].sndr_db)
    return name, results[name].sndr_db


def worst_hd3(results):
    """Name and HD3 of the highest HD3 in a {name: Tone} mapping."""
    if not results:
        raise ValueError("no tones")
    name = max(results, key=lambda key: results[key].hd3_dbc)
    return name, results[name].hd3_dbc
