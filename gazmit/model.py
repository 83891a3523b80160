"""Spectrum model: the BPSK spectrum of the chip sequence at the carrier, shaped by the output network.

The output is v(t) = Re{[a b(t) + c] e^(j 2 pi f0 t)} seen through the output network H(f), with
b(t) = +-1 the chip waveform at the chip rate f0/4. The chip amplitude a and the leaked carrier c
come from the core's carrier at RFOUT with the data held high and low. Over a record of N chips
of length Tc (T = N Tc), the spectrum at positive frequencies is

    V(f) = H(f)/H(f0) / 2 * P(nu) [a D(b, nu) + c D(|b|, nu)],   nu = f - f0
    P(nu) = Tc sinc(nu Tc) e^(-j pi nu Tc)            one rectangular chip
    D(b, nu) = sum_k b_k e^(-j 2 pi nu k Tc)          the chip sequence

and the power into R between f1 and f2 is P = 2 / (T R) * integral |V(f)|^2 df. A keyed record
has b_k = 0 while the output is off.
"""
from dataclasses import dataclass

import numpy as np

from . import spectrum
from .waveform import MeasureError

LOAD_OHM = 50.0
BAND_HZ = (3.5e9, 4.5e9)
SPAN_HZ = (2.0e9, 6.0e9)
DIVIDE = 4
OVERSAMPLE = 8


@dataclass
class Blocks:
    """Block figures at one corner: the VCO, the core with the data held, and the output network."""

    carrier_hz: float      # f0, the VCO at the trimmed VTUNE
    vco_v: float           # VCO differential peak amplitude
    gain_high: complex     # RFOUT phasor over the VCO's, data held high
    gain_low: complex      # the same, data held low
    network_hz: np.ndarray
    network: np.ndarray    # response from the mixer output to RFOUT

    @property
    def chip_rate(self):
        return self.carrier_hz / DIVIDE

    @property
    def chip_v(self):
        return self.vco_v * (self.gain_high - self.gain_low) / 2

    @property
    def leak_v(self):
        return self.vco_v * (self.gain_high + self.gain_low) / 2


# SHAPING

def shaping(blocks, frequency):
    """H(f)/H(f0), with magnitude and unwrapped phase interpolated between the network's points."""
    points = np.asarray(blocks.network_hz, dtype=float)
    response = np.asarray(blocks.network, dtype=complex)
    if points.size < 2 or np.any(np.diff(points) <= 0) or np.any(response == 0):
        raise MeasureError("the output network response is empty, unordered or zero")
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < points[0] or frequency.max() > points[-1] or not points[0] <= blocks.carrier_hz <= points[-1]:
        raise MeasureError(f"the output network response covers {points[0] / 1e9:.2f} to {points[-1] / 1e9:.2f} GHz "
                           "only")
    log_magnitude = np.log(np.abs(response))
    phase = np.unwrap(np.angle(response))

    def h(f):
        return np.exp(np.interp(f, points, log_magnitude) + 1j * np.interp(f, points, phase))

    return h(frequency) / h(blocks.carrier_hz)


# SPECTRUM

def chip_pulse(nu, chip_time):
    return chip_time * np.sinc(nu * chip_time) * np.exp(-1j * np.pi * nu * chip_time)


def sequence_sum(symbols, steps, oversample=OVERSAMPLE):
    """D(nu) at nu = m / (M Tc) for the given m, with M = oversample N, by one FFT of the symbols."""
    points = oversample * len(symbols)
    return np.fft.fft(symbols, points)[np.mod(steps, points)]


def bpsk(chips):
    """Symbols b_k = +-1 of chips 1 and 0."""
    chips = np.asarray(chips)
    if chips.size == 0 or np.any((chips != 0) & (chips != 1)):
        raise MeasureError("the chip sequence is empty or holds values other than 0 and 1")
    return 2.0 * chips - 1.0


def output_spectrum(blocks, symbols, span=SPAN_HZ, oversample=OVERSAMPLE):
    """Frequencies, V(f) and record length T of a record of symbols (+1, -1, or 0 while off).

    The grid steps by 1 / (oversample T) from the carrier, so one FFT gives D at every point. With
    oversample 1 the points are the lines of a record repeated with period T.
    """
    symbols = np.asarray(symbols, dtype=float)
    if symbols.size == 0 or not np.all(np.isin(symbols, (-1.0, 0.0, 1.0))):
        raise MeasureError("the symbols are empty or hold values other than +1, -1 and 0")
    chip_time = 1 / blocks.chip_rate
    record_time = symbols.size * chip_time
    step = 1 / (oversample * record_time)
    first = int(np.ceil((span[0] - blocks.carrier_hz) / step))
    last = int(np.floor((span[1] - blocks.carrier_hz) / step))
    steps = np.arange(first, last + 1)
    nu = steps * step
    frequency = blocks.carrier_hz + nu
    sequence = (blocks.chip_v * sequence_sum(symbols, steps, oversample)
                + blocks.leak_v * sequence_sum(np.abs(symbols), steps, oversample))
    return frequency, shaping(blocks, frequency) / 2 * chip_pulse(nu, chip_time) * sequence, record_time


def band_power_dbm(frequency, volts, record_time, band=BAND_HZ, load=LOAD_OHM):
    """P = 2 / (T R) * integral over the band of |V(f)|^2 df, in dBm."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the spectrum has no points in the band")
    step = frequency[1] - frequency[0]
    power = 2 / (record_time * load) * np.sum(np.abs(volts[inside]) ** 2) * step
    if power <= 0:
        raise MeasureError("no power in the band")
    return 10 * np.log10(power / 1e-3)


def bandwidth_ghz(frequency, volts):
    """The -10 dB bandwidth of |V(f)|^2, outermost points within 10 dB of its peak."""
    return spectrum.bandwidth_10db(frequency, np.abs(volts) ** 2) / 1e9


def predict(blocks, chips, band=BAND_HZ, oversample=OVERSAMPLE):
    """Band power in dBm and -10 dB bandwidth in GHz of a record of the given chips."""
    frequency, volts, record_time = output_spectrum(blocks, bpsk(chips), oversample=oversample)
    return band_power_dbm(frequency, volts, record_time, band), bandwidth_ghz(frequency, volts)
