"""In-band SNDR of a bitstream or any sampled record."""

import numpy as np
from scipy.signal import windows

# Main-lobe half-width of the 4-term Blackman-Harris window, in bins
SPREAD = 4
MIN_SAMPLES = 64


def sndr_db(bits, fs, band_hz, tone_hz=None):
    """SNDR in dB from DC to band_hz, with a 4-term Blackman-Harris window."""
    signal_power, noise_power, _ = band_powers(bits, fs, band_hz, tone_hz)
    return float(10 * np.log10(signal_power / noise_power))


def floor_dbc(bits, fs, band_hz, tone_hz=None):
    """Mean in-band noise power of one bin against the tone, in dBc."""
    signal_power, noise_power, noise_bins = band_powers(bits, fs, band_hz, tone_hz)
    return float(10 * np.log10(noise_power / noise_bins / signal_power))


def windowed_power(bits, fs):
    """Checked record's one-sided power spectrum with a 4-term Blackman-Harris window."""
    x = np.asarray(bits, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"record must be 1-D, got shape {x.shape}")
    if x.size < MIN_SAMPLES:
        raise ValueError(f"record needs at least {MIN_SAMPLES} samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("record contains non-finite values")
    if not fs > 0:
        raise ValueError(f"fs must be positive, got {fs}")
    window = windows.blackmanharris(x.size, sym=False)
    return np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2


def noise_dbfs(bits, fs, low_hz, high_hz):
    """Mean noise power of one bin from low_hz to high_hz against a full-scale sine.

    Bits are +-1, so a full-scale sine has amplitude 1. The band must lie
    above any tone and its window skirt.
    """
    power = windowed_power(bits, fs)
    n = np.asarray(bits).size
    low_bin = int(np.ceil(low_hz * n / fs - 1e-9))
    high_bin = int(np.floor(high_hz * n / fs + 1e-9))
    if low_bin <= SPREAD or high_bin > n // 2 or high_bin - low_bin < 2:
        raise ValueError(f"band {low_hz} to {high_hz} Hz gives bins {low_bin} to {high_bin} of a {n}-point record")

    window = windows.blackmanharris(n, sym=False)
    sine = np.sin(2 * np.pi * (n // 4) * np.arange(n) / n)
    reference = (np.abs(np.fft.rfft(sine * window)) ** 2).sum()
    return float(10 * np.log10(power[low_bin : high_bin + 1].mean() / reference))


def band_powers(bits, fs, band_hz, tone_hz=None):
    """Tone power, in-band noise power and the count of noise bins.

    The tone takes the peak bin and SPREAD bins each side. Bins 0..SPREAD
    hold the DC skirt and are left out. Every other bin up to band_hz counts
    as noise plus distortion. Without tone_hz the tone is the largest
    in-band bin above the DC skirt.
    """
    power = windowed_power(bits, fs)
    n = np.asarray(bits).size
    band_bin = int(np.floor(band_hz * n / fs + 1e-9))
    if band_bin > n // 2:
        raise ValueError(f"band {band_hz} Hz is above Nyquist ({fs / 2} Hz)")
    first_bin = SPREAD + 1
    if band_bin < first_bin + 2 * SPREAD + 1:
        raise ValueError(
            f"band {band_hz} Hz spans only {band_bin} bins, too few for "
            f"a {n}-point record"
        )

    in_band = power[: band_bin + 1]

    # Tone bin
    if tone_hz is None:
        peak = first_bin + int(np.argmax(in_band[first_bin:]))
    else:
        nominal = int(round(tone_hz * n / fs))
        if not first_bin <= nominal <= band_bin:
            raise ValueError(
                f"tone {tone_hz} Hz is outside the band "
                f"({first_bin * fs / n:g} to {band_hz} Hz)"
            )
        low = max(first_bin, nominal - 1)
        high = min(band_bin, nominal + 1)
        peak = low + int(np.argmax(in_band[low : high + 1]))

    tone = np.zeros(band_bin + 1, dtype=bool)
    tone[max(first_bin, peak - SPREAD) : peak + SPREAD + 1] = True
    noise = np.ones(band_bin + 1, dtype=bool)
    noise[:first_bin] = False
    noise &= ~tone

    signal_power = in_band[tone].sum()
    noise_power = in_band[noise].sum()
    if signal_power <= 0:
        raise ValueError("no tone power in band")
    if noise_power <= 0:
        raise ValueError("no noise power in band, SNDR is unbounded")
    return signal_power, noise_power, int(noise.sum())
