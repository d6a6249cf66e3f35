import numpy as np
import pytest

from lightshare.spectrum import noise_dbfs, sndr_db

N = 2**16
FS = 256e3
BAND = 16e3
AMPLITUDE = 0.5
SIGMA = 1e-3
TONE = 509.37 * FS / N  # between bins, so leakage is exercised


def record(tone=TONE, harmonics=(), seed=7):
    t = np.arange(N) / FS
    rng = np.random.default_rng(seed)
    x = 0.1 + AMPLITUDE * np.sin(2 * np.pi * tone * t + 0.3)
    for order, amplitude in harmonics:
        x += amplitude * np.sin(2 * np.pi * order * tone * t + 1.1)
    return x + rng.normal(0, SIGMA, N)


def closed_form(distortion_power=0.0):
    noise_power = SIGMA**2 * 2 * BAND / FS
    return 10 * np.log10((AMPLITUDE**2 / 2) / (noise_power + distortion_power))


def test_white_noise_matches_closed_form():
    expected = closed_form()
    assert expected == pytest.approx(60.0, abs=0.01)
    assert sndr_db(record(), FS, BAND) == pytest.approx(expected, abs=0.5)
    assert sndr_db(record(), FS, BAND, tone_hz=TONE) == pytest.approx(expected, abs=0.5)


def test_half_band_halves_noise():
    measured = sndr_db(record(), FS, BAND / 2)
    assert measured == pytest.approx(closed_form() + 10 * np.log10(2), abs=0.5)


@pytest.mark.parametrize("ratio", [1.0, 9.0])
def test_in_band_harmonic_lowers_sndr(ratio):
    noise_power = SIGMA**2 * 2 * BAND / FS
    amplitude = np.sqrt(2 * ratio * noise_power)
    measured = sndr_db(record(harmonics=[(3, amplitude)]), FS, BAND)
    assert measured == pytest.approx(closed_form(ratio * noise_power), abs=0.5)
    assert closed_form() - measured == pytest.approx(10 * np.log10(1 + ratio), abs=0.5)


def test_out_of_band_harmonic_is_ignored():
    tone = 1280.3 * FS / N
    clean = sndr_db(record(tone=tone), FS, BAND)
    distorted = sndr_db(record(tone=tone, harmonics=[(5, 0.05)]), FS, BAND)
    assert distorted == pytest.approx(clean, abs=0.05)


def test_tone_found_when_not_largest_in_spectrum():
    # A strong tone above the band must not be taken as the signal
    t = np.arange(N) / FS
    x = record() + 2.0 * np.sin(2 * np.pi * 40e3 * t)
    assert sndr_db(x, FS, BAND) == pytest.approx(closed_form(), abs=0.5)


@pytest.mark.parametrize(
    "bits, fs, band, tone, message",
    [
        (np.ones(10), FS, BAND, None, "at least"),
        (np.full(N, np.nan), FS, BAND, None, "non-finite"),
        (np.ones(N), 0.0, BAND, None, "fs"),
        (np.ones(N), FS, 200e3, None, "Nyquist"),
        (np.ones(N), FS, 20.0, None, "too few"),
        (np.ones(N), FS, BAND, 20e3, "outside the band"),
        (np.ones(N), FS, BAND, 1.0, "outside the band"),
        (np.ones((N, 2)), FS, BAND, None, "1-D"),
    ],
)
def test_bad_input_raises(bits, fs, band, tone, message):
    with pytest.raises(ValueError, match=message):
        sndr_db(bits, fs, band, tone_hz=tone)


def test_noise_dbfs_of_white_noise():
    # with any window, a bin of white noise of variance s2 holds s2 * sum(w^2)
    # and a unit sine's positive-frequency lobe n * sum(w^2) / 4, so a bin
    # reads 4 s2 / n
    rng = np.random.default_rng(3)
    n = 4096
    for sigma, expected in ((0.1, 10 * np.log10(0.01 * 4 / n)), (0.01, 10 * np.log10(1e-4 * 4 / n))):
        noise = rng.normal(0, sigma, n)
        assert noise_dbfs(noise, 1.0, 0.1, 0.4) == pytest.approx(expected, abs=0.5)


def test_noise_dbfs_band_inside_the_skirt_fails():
    with pytest.raises(ValueError, match="gives bins"):
        noise_dbfs(np.ones(4096), 4096.0, 2.0, 100.0)


# A single-bit stream with a known tone and noise: bit = sign(s + d) with d
# uniform on (-1, 1) has mean s for |s| <= 1, so the bits carry the sine at
# its own amplitude plus uncorrelated noise of power 1 - A^2 / 2 spread evenly
# up to fs / 2.

def dithered_bits(amplitude, seed=11):
    rng = np.random.default_rng(seed)
    sine = amplitude * np.sin(2 * np.pi * TONE * np.arange(N) / FS + 0.3)
    return np.where(sine + rng.uniform(-1, 1, N) >= 0, 1.0, -1.0)


@pytest.mark.parametrize("amplitude, band", [(0.5, 4e3), (0.25, 16e3)])
def test_single_bit_stream_matches_closed_form(amplitude, band):
    bits = dithered_bits(amplitude)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    noise_power = (1 - amplitude**2 / 2) * 2 * band / FS
    expected = 10 * np.log10((amplitude**2 / 2) / noise_power)
    assert sndr_db(bits, FS, band, tone_hz=TONE) == pytest.approx(expected, abs=0.5)


def test_single_bit_stream_noise_per_bin():
    # white noise of power P against a full-scale sine (power 1/2) over N/2
    # bins gives 2 P / (N / 2) a bin
    amplitude = 0.5
    expected = 10 * np.log10(4 * (1 - amplitude**2 / 2) / N)
    assert noise_dbfs(dithered_bits(amplitude), FS, 20e3, 100e3) == pytest.approx(expected, abs=0.3)
