import numpy as np
import pytest

from gazmit import model, model_bench, prbs
from gazmit.waveform import MeasureError

from conftest import write_wrdata

FLAT_HZ = np.linspace(1.5e9, 6.5e9, 51)


def blocks(vco_v=1.0, high=0.25, low=-0.25, network=None, carrier=4e9):
    response = np.ones(FLAT_HZ.size, dtype=complex) if network is None else network(FLAT_HZ)
    return model.Blocks(carrier, vco_v, complex(high), complex(low), FLAT_HZ, response)


def watts(dbm):
    return 10 ** (dbm / 10) * 1e-3


def random_chips(count, seed=1):
    return np.random.default_rng(seed).integers(0, 2, count)


# KNOWN ANSWERS

def test_single_tone_in_band_gives_its_own_power():
    tone = blocks(vco_v=0.8, high=0.3, low=0.3)  # the data does not move the output: a carrier alone
    power, _ = model.predict(tone, prbs.chips(400))
    assert power == pytest.approx(10 * np.log10(0.24 ** 2 / (2 * 50) / 1e-3), abs=0.01)


def test_long_random_bpsk_puts_77_percent_in_band():
    power, _ = model.predict(blocks(), random_chips(8192))
    assert watts(power) / (0.25 ** 2 / (2 * 50)) == pytest.approx(0.774, abs=0.015)


def test_full_period_on_its_lines_puts_77_percent_in_band():
    power, bandwidth = model.predict(blocks(), prbs.chips(prbs.PERIOD), oversample=1)
    assert watts(power) / (0.25 ** 2 / (2 * 50)) == pytest.approx(0.774, abs=0.002)
    assert bandwidth == pytest.approx(1.48, abs=0.01)  # sinc^2 is 10 dB down at 0.739 chip rates


def test_twice_the_amplitude_is_6_db():
    chips = random_chips(2000)
    low, _ = model.predict(blocks(vco_v=0.5), chips)
    high, _ = model.predict(blocks(vco_v=1.0), chips)
    assert high - low == pytest.approx(6.0206, abs=1e-3)


def test_gain_of_the_core_sets_the_chip_amplitude():
    chips = random_chips(2000)
    reference, _ = model.predict(blocks(high=0.25, low=-0.25), chips)
    halved, _ = model.predict(blocks(high=0.125, low=-0.125), chips)
    assert reference - halved == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("slope_db", [6.0, -6.0])
def test_network_tilt_moves_band_power_by_its_weighted_share(slope_db):
    # |H|^2 rises by slope_db per GHz from the carrier. On the lines of the full period the
    # chips' spectrum is sinc^2 exactly, so the band power moves by the tilt's sinc^2-weighted
    # mean over the band. An asymmetric band catches a tilt applied on the wrong side.
    band = (3.7e9, 4.5e9)
    tilt = lambda f: 10 ** (slope_db * (f - 4e9) / 1e9 / 20) + 0j  # noqa: E731
    flat, _ = model.predict(blocks(), prbs.chips(prbs.PERIOD), band=band, oversample=1)
    tilted, _ = model.predict(blocks(network=tilt), prbs.chips(prbs.PERIOD), band=band, oversample=1)
    nu = np.linspace(-0.3, 0.5, 160001)
    weight = np.sinc(nu) ** 2
    expected = 10 * np.log10(np.trapezoid(weight * 10 ** (slope_db * nu / 10), nu) / np.trapezoid(weight, nu))
    assert tilted - flat == pytest.approx(expected, abs=0.01)
    assert abs(expected) > 0.2  # +6 and -6 dB/GHz expect +0.60 and -0.22 dB, so a swapped side fails


def test_shaping_is_one_at_the_carrier_and_follows_the_network():
    response = lambda f: (1 + (f - 2e9) / 1e9) * np.exp(-1j * 2 * np.pi * f * 100e-12)  # noqa: E731
    shaped = blocks(network=response, carrier=4.0e9)
    points = np.array([3.0e9, 4.0e9, 5.0e9])
    values = model.shaping(shaped, points)
    assert values[1] == pytest.approx(1.0)
    assert abs(values[0]) == pytest.approx(2 / 3, rel=1e-3)
    assert abs(values[2]) == pytest.approx(4 / 3, rel=1e-3)
    assert np.angle(values[2] / values[1]) == pytest.approx(-2 * np.pi * 1e9 * 100e-12 + 2 * np.pi * 0, abs=1e-3)


def test_keyed_record_carries_half_the_power_of_a_continuous_one():
    chips = random_chips(4000)
    symbols = model.bpsk(chips)
    keyed = symbols * (np.arange(chips.size) // 500 % 2)  # on and off in turn, 500 chips each
    frequency, volts, record_time = model.output_spectrum(blocks(), keyed)
    keyed_power = model.band_power_dbm(frequency, volts, record_time)
    continuous, _ = model.predict(blocks(), chips)
    assert continuous - keyed_power == pytest.approx(3.0, abs=0.3)


# FAILURES

def test_network_that_misses_the_span_fails():
    narrow = model.Blocks(4e9, 1.0, 0.25 + 0j, -0.25 + 0j, np.linspace(3e9, 5e9, 11), np.ones(11, dtype=complex))
    with pytest.raises(MeasureError, match="covers"):
        model.predict(narrow, prbs.chips(40))


def test_symbols_other_than_chips_fail():
    with pytest.raises(MeasureError):
        model.output_spectrum(blocks(), np.array([1.0, 2.0, -1.0]))
    with pytest.raises(MeasureError):
        model.predict(blocks(), np.array([]))


def held_record(path, gain, vco_v=0.8, carrier=4.0e9, stop=25e-9, step=2e-12):
    time = np.arange(0, stop, step)
    vco = vco_v * np.cos(2 * np.pi * carrier * time)
    rfout = abs(gain) * vco_v * np.cos(2 * np.pi * carrier * time + np.angle(gain))
    write_wrdata(path, time, {"v(rfout)": rfout, "v(tankp)": 0.5 + vco / 2, "v(tankn)": 0.5 - vco / 2})


def network_record(path, points=FLAT_HZ, response=None):
    response = np.full(points.size, 0.05 + 0.02j) if response is None else response
    write_wrdata(path, points, {"h_re": response.real, "h_im": response.imag})


def test_block_records_give_the_carrier_amplitude_and_gains(tmp_path):
    held_record(tmp_path / "model_high.txt", 0.2 * np.exp(0.7j))
    held_record(tmp_path / "model_low.txt", 0.19 * np.exp(0.7j + 3.1j))
    network_record(tmp_path / "model_network.txt")
    found = model_bench.blocks_from_records(tmp_path)
    assert found.carrier_hz == pytest.approx(4.0e9, rel=1e-4)
    assert found.vco_v == pytest.approx(0.8, rel=1e-3)
    assert found.gain_high == pytest.approx(0.2 * np.exp(0.7j), abs=1e-3)
    assert found.gain_low == pytest.approx(0.19 * np.exp(3.8j), abs=1e-3)


def test_missing_block_record_fails_with_its_name(tmp_path):
    held_record(tmp_path / "model_high.txt", 0.2)
    network_record(tmp_path / "model_network.txt")
    with pytest.raises(MeasureError, match="model_low.txt"):
        model_bench.blocks_from_records(tmp_path)


def test_garbled_network_record_fails(tmp_path):
    held_record(tmp_path / "model_high.txt", 0.2)
    held_record(tmp_path / "model_low.txt", -0.2)
    (tmp_path / "model_network.txt").write_text("time h_re h_im\n" + "2e9 0.1\n" * 20)
    with pytest.raises(MeasureError, match="fields"):
        model_bench.blocks_from_records(tmp_path)


def test_vco_that_moves_between_the_held_runs_fails(tmp_path):
    held_record(tmp_path / "model_high.txt", 0.2, vco_v=0.8)
    held_record(tmp_path / "model_low.txt", -0.2, vco_v=0.78)
    network_record(tmp_path / "model_network.txt")
    with pytest.raises(MeasureError, match="envelope"):
        model_bench.blocks_from_records(tmp_path)


def test_vco_off_the_carrier_fails(tmp_path):
    held_record(tmp_path / "model_high.txt", 0.2, carrier=4.1e9)
    held_record(tmp_path / "model_low.txt", -0.2, carrier=4.1e9)
    network_record(tmp_path / "model_network.txt")
    with pytest.raises(MeasureError, match="GHz"):
        model_bench.blocks_from_records(tmp_path)


# THE TRANSISTORS' WINDOW AGAINST THE MODEL

def transmitter_record(path, burst):
    return write_wrdata(path, burst.time, {
        "v(en)": burst.en, "v(rfout)": burst.rfout, "v(xdut.tankp)": burst.tankp, "v(xdut.tankn)": burst.tankn,
        "v(xdut.ck)": burst.ck, "v(xdut.d)": burst.data})


def test_window_of_a_synthetic_burst_agrees_with_the_model(tmp_path, burst_factory):
    burst = burst_factory(stop=64e-9, amplitude=0.3, step=2e-12)
    transmitter_record(tmp_path / "model_transmitter.txt", burst)
    measured, first, window, carrier, enable_at = model_bench.transistor_window(tmp_path)
    assert window[0] - enable_at >= 20e-9
    assert window[1] - window[0] == pytest.approx(40e-9, rel=1e-3)
    assert carrier == pytest.approx(4e9, rel=1e-3)
    predicted, _ = model.predict(blocks(vco_v=1.0, high=0.3, low=-0.3), prbs.chips(first + 40)[first:])
    assert measured == pytest.approx(predicted, abs=0.1)
    halved, _ = model.predict(blocks(vco_v=0.5, high=0.3, low=-0.3), prbs.chips(first + 40)[first:])
    assert abs(measured - halved) > 5.5


def test_window_with_a_wrong_chip_fails(tmp_path, burst_factory):
    chips = prbs.chips(60).copy()
    chips[20] ^= 1
    transmitter_record(tmp_path / "model_transmitter.txt", burst_factory(chips=chips, stop=64e-9, step=2e-12))
    with pytest.raises(MeasureError, match="chip 21"):
        model_bench.transistor_window(tmp_path)


def test_short_transmitter_record_fails(tmp_path, burst_factory):
    transmitter_record(tmp_path / "model_transmitter.txt", burst_factory(stop=50e-9, step=2e-12))
    with pytest.raises(MeasureError, match="fewer than 40 chips"):
        model_bench.transistor_window(tmp_path)
