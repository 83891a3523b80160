import numpy as np
import pytest

from gazmit.waveform import MeasureError, cubic


def uneven_points():
    steps = 10e-12 + 4e-12 * np.sin(np.arange(400) * 0.7)
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_cubic_follows_a_4_ghz_sine_on_uneven_steps():
    time = uneven_points()
    points = np.linspace(time[1], time[-2], 5000)
    wave = np.sin(2 * np.pi * 4e9 * time)
    error = cubic(time, wave, points) - np.sin(2 * np.pi * 4e9 * points)
    assert np.max(np.abs(error)) < 2e-3


def test_cubic_is_exact_at_its_points_and_for_a_line():
    time = uneven_points()
    line = 3.0 - 2e9 * time
    assert cubic(time, line, time) == pytest.approx(line, abs=1e-12)
    middle = 0.5 * (time[:-1] + time[1:])
    assert cubic(time, line, middle) == pytest.approx(3.0 - 2e9 * middle, abs=1e-9)


def test_cubic_beats_straight_lines_by_far():
    time = uneven_points()
    points = np.linspace(time[1], time[-2], 5000)
    wave = np.sin(2 * np.pi * 4e9 * time)
    exact = np.sin(2 * np.pi * 4e9 * points)
    straight = np.max(np.abs(np.interp(points, time, wave) - exact))
    assert np.max(np.abs(cubic(time, wave, points) - exact)) < straight / 5


def test_repeated_time_point_fails():
    time = np.array([0.0, 1e-12, 1e-12, 3e-12])
    with pytest.raises(MeasureError, match="repeated"):
        cubic(time, np.zeros(4), np.array([0.5e-12]))
