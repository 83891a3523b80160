"""Loop gain and phase margin from a double-injection probe (Middlebrook)."""
import numpy as np

from .waveform import MeasureError


def loop_gain(probe_x, probe_y, probe_i):
    """Return ratio T of a loop broken by a series voltage source and a shunt current source.

    The voltage source runs from the driving side x to the driven side y (its + terminal on y),
    and the current source injects 1 A into x. probe_x and probe_y are the node voltages of the
    voltage-injection run, and probe_i is the current through the voltage source (into its +
    terminal) in the current-injection run. T is positive at DC for negative feedback.
    """
    probe_x, probe_y, probe_i = (np.asarray(value, dtype=complex) for value in (probe_x, probe_y, probe_i))
    if np.any(probe_y == 0) or np.any(probe_i == 0):
        raise MeasureError("a probe record is zero, so the loop is not closed through the probe")
    voltage = -probe_x / probe_y
    current = -(1 + probe_i) / probe_i
    return (voltage * current - 1) / (2 + voltage + current)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency, DC gain) of a loop gain over frequency.

    Fails unless the magnitude falls through 0 dB exactly once and the loop is negative feedback
    at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 4 or frequency.size != gain.size:
        raise MeasureError("the loop-gain record is too short or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop-gain record holds values that are not finite")
    order = np.argsort(frequency)
    frequency, gain = frequency[order], gain[order]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies are not positive and distinct")
    if gain[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is not negative feedback ({gain[0]:.3g})")

    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    above = level > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size == 0:
        raise MeasureError(f"the loop gain never crosses 0 dB ({level.min():.1f} to {level.max():.1f} dB)")
    if changes.size > 1:
        crossings = ", ".join(f"{frequency[index]:.3g}" for index in changes)
        raise MeasureError(f"the loop gain crosses 0 dB {changes.size} times (near {crossings} Hz)")
    index = changes[0]
    if not above[index]:
        raise MeasureError(f"the loop gain rises through 0 dB near {frequency[index]:.3g} Hz")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    fraction = level[index] / (level[index] - level[index + 1])
    unity = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    phase_at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + phase_at_unity, float(unity), float(level[0])
