"""Tests of the spectrum code."""

import math

import numpy as np
import pytest

from spectrum import Tone, coherent_bin, density_fs, read_bits, sndr_db, tone, worst_hd3, worst_sndr

POINTS = 2 ** 18
TONE_BIN = 1001
BAND_BINS = POINTS // 4
SIGMA = 1e-3


def noisy_sine(amplitude, tone_bin=TONE_BIN, third=0.0, seed=7):
    """A coherent sine with white Gaussian noise of SIGMA and an optional third harmonic."""
    n = np.arange(POINTS)
    phase = 2 * np.pi * tone_bin * n / POINTS
    noise = np.random.default_rng(seed).normal(0.0, SIGMA, POINTS)
    return amplitude * np.sin(phase) + third * np.sin(3 * phase) + noise


def expected_snr_db(amplitude):
    """Tone power over the noise in the counted bins: the band less DC, bin 1 and the tone's three."""
    counted = BAND_BINS - 1 - 3
    return 10 * math.log10((amplitude ** 2 / 2) / (SIGMA ** 2 * counted / (POINTS / 2)))


def ideal_loop(amplitude, tone_bin, points, settle):
    """Bits of the ideal loop from the reset state."""
    v1, v2, y_last = 0.0, 0.0, 0
    bits = []
    step = 2 * math.pi * tone_bin / points
    for n in range(settle + points):
        x = amplitude * math.sin(step * n)
        v2 = v2 + v1 + x - y_last
        y = 1 if v2 >= 0 else -1
        bits.append(y)
        v1 = v1 + x - y
        y_last = y
    return np.array(bits[settle:], dtype=float)


def test_known_noise_gives_its_snr():
    measured = sndr_db(noisy_sine(0.5), TONE_BIN, BAND_BINS)
    assert measured == pytest.approx(expected_snr_db(0.5), abs=0.1)
    assert tone(noisy_sine(0.5), TONE_BIN, BAND_BINS).sndr_db == pytest.approx(measured)


def test_half_amplitude_gives_six_db_less():
    full = sndr_db(noisy_sine(0.5), TONE_BIN, BAND_BINS)
    half = sndr_db(noisy_sine(0.25), TONE_BIN, BAND_BINS)
    assert half == pytest.approx(expected_snr_db(0.25), abs=0.1)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.1)


def test_tone_in_the_wrong_bin_is_refused():
    with pytest.raises(ValueError, match="not at the tone"):
        sndr_db(noisy_sine(0.5, tone_bin=TONE_BIN + 4), TONE_BIN, BAND_BINS)
    with pytest.raises(ValueError, match="not at the tone"):
        tone(noisy_sine(0.5, tone_bin=TONE_BIN - 6), TONE_BIN, BAND_BINS)


def test_third_harmonic_is_below_the_tone():
    # 0.5 and 5e-4 are 60 dB apart
    result = tone(noisy_sine(0.5, third=5e-4), TONE_BIN, BAND_BINS)
    assert result.hd3_dbc == pytest.approx(-60.0, abs=0.2)
    assert tone(noisy_sine(0.5, third=5e-3), TONE_BIN, BAND_BINS).hd3_dbc == pytest.approx(-40.0, abs=0.1)


def test_harmonic_out_of_band_is_refused():
    with pytest.raises(ValueError, match="third harmonic"):
        tone(noisy_sine(0.5, tone_bin=30001), 30001, 80000)


def test_density_keeps_the_sign():
    # five ones in eight bits is +0.25 FS
    bits = np.array([1, 1, -1, 1, -1, 1, 1, -1] * 32, dtype=float)
    assert density_fs(bits, 0, 256) == pytest.approx(0.25)
    assert density_fs(-bits, 0, 256) == pytest.approx(-0.25)
    with pytest.raises(ValueError):
        density_fs(bits, 32, 256)


def test_worst_picks_in_both_orders():
    low = Tone(sndr_db=68.2, hd3_dbc=-91.0)
    high = Tone(sndr_db=70.4, hd3_dbc=-78.5)
    assert worst_sndr({"10k": low, "41k": high}) == ("10k", 68.2)
    assert worst_sndr({"41k": high, "10k": low}) == ("10k", 68.2)
    assert worst_hd3({"10k": low, "41k": high}) == ("41k", -78.5)
    assert worst_hd3({"41k": high, "10k": low}) == ("41k", -78.5)
    with pytest.raises(ValueError):
        worst_sndr({})


def test_coherent_bin_is_odd_and_near():
    assert coherent_bin(10e3, 16e6, POINTS) == 163
    assert coherent_bin(20e3, 16e6, POINTS) == 327
    assert coherent_bin(1.25e3, 2e6, POINTS) == 163


def test_bit_file_round_trip(tmp_path):
    path = tmp_path / "good.bits"
    path.write_text("1\n0\n0\n1\n")
    assert list(read_bits(path)) == [1, -1, -1, 1]


@pytest.mark.parametrize("text", ["1\n0\n2\n", "1\n\n0\n", "1\n0 1\n", "1\nx\n", ""])
def test_garbled_bit_file_fails(tmp_path, text):
    path = tmp_path / "bad.bits"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_bits(path)


def test_missing_bit_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no bit file"):
        read_bits(tmp_path / "none.bits")


def test_ideal_loop_worst_tone():
    """Worst of seven tones, 10 to 41 kHz at -6 dBFS, fs 16 MHz, 2^18 points, 125 kHz band.

    The plan's SNDR budget takes -69.0 dBc of quantization noise for the worst
    tone, and its ideal-loop figures span 69.1 to 70.2 dB at 2^18 points. The
    worst tone must reach the budget's 69.0 dB and stay at or below 70.2 dB, so
    that noise left out of the sum would show as well as noise added.
    """
    fs = 16e6
    results = {}
    for frequency in (10e3, 15e3, 20e3, 25e3, 30e3, 35e3, 41e3):
        tone_bin = coherent_bin(frequency, fs, POINTS)
        results[frequency] = tone(ideal_loop(0.5, tone_bin, POINTS, 1024), tone_bin, POINTS // 128)
    name, worst = worst_sndr(results)
    print(f"ideal loop: worst tone {name:g} Hz at {worst:.2f} dB")
    assert 69.0 <= worst <= 70.2


def test_density_takes_the_window_after_settling():
    bits = [-1] * 32 + [1, 1, 1, -1] * 64 + [-1] * 10
    assert density_fs(bits, 32, 256) == pytest.approx(0.5)
    assert density_fs([1] * 32 + bits[32:], 32, 256) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        density_fs(bits[:200], 32, 256)
    with pytest.raises(ValueError):
        density_fs([0] * 300, 32, 256)
