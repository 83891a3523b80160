"""BPSK spectrum of a chip sequence and its -10 dB bandwidth."""
import numpy as np

OVERSAMPLE = 64
FFT_POINTS = 2 ** 16


def chip_periodogram(chip_bits, chip_rate_hz=1e9):
    """Periodogram of the baseband NRZ chip waveform (+1/-1), offset in Hz from the carrier."""
    symbols = 2.0 * np.asarray(chip_bits, dtype=float) - 1.0
    waveform = np.repeat(symbols, OVERSAMPLE)
    power = np.abs(np.fft.fftshift(np.fft.fft(waveform, FFT_POINTS))) ** 2
    offset = np.fft.fftshift(np.fft.fftfreq(FFT_POINTS, 1.0 / (OVERSAMPLE * chip_rate_hz)))
    return offset, power


def bandwidth_10db(offset_hz, power):
    """Span between the outermost frequencies whose power is within 10 dB of the peak."""
    power = np.asarray(power, dtype=float)
    if power.size == 0 or not np.all(np.isfinite(power)) or power.max() <= 0:
        raise ValueError("empty or invalid spectrum")
    above = np.asarray(offset_hz)[power >= power.max() * 0.1]
    return float(above.max() - above.min())


def band_fraction(offset_hz, power, half_width_hz=0.5e9):
    """Share of the power within +-half_width of the carrier (3.5 to 4.5 GHz around 4 GHz)."""
    offset_hz = np.asarray(offset_hz)
    return float(power[np.abs(offset_hz) <= half_width_hz].sum() / power.sum())
