import numpy as np
import pytest

from gazmit import measure
from gazmit.waveform import MeasureError

STEP = 2e-12
TIME = np.arange(0, 45e-9, STEP)
ENABLE = 2e-9


def oscillator(phase, start=4e-9, amplitude=0.8):
    """A differential record: zero before start, then amplitude * sin(phase)."""
    return np.where(TIME < start, 0.0, amplitude * np.sin(phase))


def settling_chirp(f0=4e9, offset=0.05, tau=2e-9, start=4e-9):
    """f(t) = f0 (1 + offset exp(-(t - start)/tau)) from start on; within 0.5 % after start + tau ln(offset/0.005)."""
    elapsed = np.maximum(TIME - start, 0.0)
    phase = 2 * np.pi * f0 * (elapsed + offset * tau * (1 - np.exp(-elapsed / tau)))
    return oscillator(phase, start)


def test_chirp_settles_when_the_offset_falls_inside_the_tolerance():
    # 5 % decaying with 2 ns is inside 0.5 % after 2 ns * ln 10 = 4.61 ns, 6.61 ns after enable.
    settled, final = measure.frequency_settle(TIME, settling_chirp(), ENABLE)
    assert settled == pytest.approx(2e-9 + 2e-9 * np.log(10), abs=0.3e-9)
    assert final == pytest.approx(4e9, rel=1e-4)


def test_chirp_from_below_and_a_longer_time_constant():
    # -8 % with 4 ns: 4 ns * ln 16 = 11.09 ns after the start, 13.09 ns after enable.
    settled, final = measure.frequency_settle(TIME, settling_chirp(offset=-0.08, tau=4e-9), ENABLE)
    assert settled == pytest.approx(2e-9 + 4e-9 * np.log(16), abs=0.3e-9)
    assert final == pytest.approx(4e9, rel=1e-4)


def test_tolerance_is_honoured():
    # With 1 % the same chirp settles one ln 2 of time constants earlier.
    settled, _ = measure.frequency_settle(TIME, settling_chirp(), ENABLE, tolerance=0.01)
    assert settled == pytest.approx(2e-9 + 2e-9 * np.log(5), abs=0.3e-9)


def test_steady_oscillator_settles_at_its_first_cycle():
    settled, final = measure.frequency_settle(TIME, oscillator(2 * np.pi * 3.7e9 * TIME), ENABLE)
    assert settled < 2.5e-9
    assert final == pytest.approx(3.7e9, rel=1e-4)


def test_sine_that_never_settles_fails():
    # A linear sweep of 4 to 4.4 GHz over the record moves 1 % between the halves of the tail.
    rate = 0.4e9 / TIME[-1]
    phase = 2 * np.pi * (4e9 * TIME + 0.5 * rate * TIME ** 2)
    with pytest.raises(MeasureError, match="moving"):
        measure.frequency_settle(TIME, oscillator(phase, start=0.0), ENABLE)


def test_frequency_wobble_that_ends_outside_fails():
    # 3 % of frequency modulation at 250 MHz: the tail means agree but the last cycle is outside.
    phase = 2 * np.pi * 4e9 * TIME - 0.03 * 4e9 / 250e6 * np.cos(2 * np.pi * 250e6 * TIME)
    with pytest.raises(MeasureError):
        measure.frequency_settle(TIME, oscillator(phase, start=0.0), ENABLE)


def test_too_few_cycles_fails():
    # 0.3 GHz gives three cycles in the last 10 ns.
    with pytest.raises(MeasureError, match="too few cycles"):
        measure.frequency_settle(TIME, oscillator(2 * np.pi * 0.3e9 * TIME), ENABLE)


def test_oscillation_that_dies_fails():
    signal = oscillator(2 * np.pi * 4e9 * TIME) * (TIME < 30e-9)
    with pytest.raises(MeasureError, match="too few cycles"):
        measure.frequency_settle(TIME, signal, ENABLE)


def test_flat_record_fails():
    with pytest.raises(MeasureError, match="too few cycles"):
        measure.frequency_settle(TIME, np.zeros_like(TIME), ENABLE)


@pytest.mark.parametrize("garble", ["nan", "length", "backwards", "enable"])
def test_garbled_record_fails(garble):
    time = TIME.copy()
    signal = settling_chirp()
    enable = ENABLE
    if garble == "nan":
        signal[1000] = np.nan
    elif garble == "length":
        signal = signal[:-5]
    elif garble == "backwards":
        time[2000] = time[1990]
    else:
        enable = 50e-9
    with pytest.raises(MeasureError):
        measure.frequency_settle(time, signal, enable)
