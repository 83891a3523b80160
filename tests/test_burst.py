import numpy as np
import pytest

from gazmit import measure, post, prbs
from gazmit.waveform import MeasureError

from conftest import write_wrdata


def run_burst(tmp_path, burst, capsys):
    burst.write(tmp_path / "burst.txt")
    code = post.main(["burst", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_correct_burst_reads_100_chips(tmp_path, burst_factory, capsys):
    code, figures, _ = run_burst(tmp_path, burst_factory(), capsys)
    assert code == 0
    assert figures["chips_matched"] == 100


@pytest.mark.parametrize("flipped", [1, 2, 37, 100])
def test_one_flipped_chip_reads_the_chips_before_it(tmp_path, burst_factory, capsys, flipped):
    chips = prbs.chips(120).copy()
    chips[flipped - 1] ^= 1
    code, figures, _ = run_burst(tmp_path, burst_factory(chips=chips), capsys)
    assert code == 0
    assert figures["chips_matched"] == flipped - 1


@pytest.mark.parametrize("phase", [0.0, 1.6, np.pi, -2.5])
def test_carrier_phase_is_aligned_once(tmp_path, burst_factory, capsys, phase):
    code, figures, _ = run_burst(tmp_path, burst_factory(phase=phase), capsys)
    assert figures["chips_matched"] == 100


def test_data_one_chip_late_fails(tmp_path, burst_factory, capsys):
    code, figures, _ = run_burst(tmp_path, burst_factory(delay=1.12e-9, data_delay=0.12e-9), capsys)
    assert figures["chips_matched"] < 5


@pytest.mark.parametrize("latency", [0.1e-9, 0.45e-9, 0.7e-9])
def test_slow_clock_to_data_is_followed(tmp_path, burst_factory, capsys, latency):
    # A clock-to-data latency that puts the data edge inside the unshifted window must still read 100.
    code, figures, _ = run_burst(tmp_path, burst_factory(delay=latency + 0.08e-9, data_delay=latency), capsys)
    assert figures["chips_matched"] == 100
    assert figures["clock_to_data_ns"] == pytest.approx(latency * 1e9, abs=0.01)


def test_burst_without_data_transitions_fails(tmp_path, burst_factory, capsys):
    burst = burst_factory()
    burst.data = np.zeros_like(burst.time)
    code, figures, err = run_burst(tmp_path, burst, capsys)
    assert code != 0 and "chip data" in err


def test_wake_time_of_a_ramp(tmp_path, burst_factory, capsys):
    # The envelope reaches 1 dB below final (0.891) at 12 + 0.891 * 6 = 17.3 ns, so the first chip
    # wholly within 1 dB starts on the next chip boundary after that.
    burst = burst_factory(release=12e-9, ramp_end=18e-9)
    code, figures, _ = run_burst(tmp_path, burst, capsys)
    assert code == 0
    assert 15.0 <= figures["wake_ns"] <= 17.0
    assert abs(figures["chip1_start_ns"] - 10.12) < 0.05


def test_wake_time_counts_from_enable(tmp_path, burst_factory, capsys):
    early = run_burst(tmp_path, burst_factory(enable=2e-9, release=12e-9), capsys)[1]
    late = run_burst(tmp_path, burst_factory(enable=6e-9, release=12e-9), capsys)[1]
    assert early["wake_ns"] == pytest.approx(late["wake_ns"] + 4.0, abs=0.05)
    # the output starts at the release, 10 ns after enable, and chip periods follow the data by 0.12 ns
    assert early["wake_ns"] == pytest.approx(10.12, abs=0.05)


def test_band_power_and_supply_power(tmp_path, burst_factory, capsys):
    # 0.3 V peak into 50 ohm is 0.9 mW, and about 75 % of a spread burst lies in 3.5 to 4.5 GHz.
    code, figures, _ = run_burst(tmp_path, burst_factory(amplitude=0.3, supply=0.015, vdd=1.2), capsys)
    assert figures["band_power_dbm"] == pytest.approx(10 * np.log10(0.9 * 0.75), abs=0.4)
    assert figures["power_mw"] == pytest.approx(18.0, rel=0.01)
    half = run_burst(tmp_path, burst_factory(amplitude=0.15), capsys)[1]
    assert figures["band_power_dbm"] - half["band_power_dbm"] == pytest.approx(6.02, abs=0.05)


def test_band_power_of_tones():
    time = np.arange(0, 40e-9, 2e-12)
    in_band = 0.316228 * np.cos(2 * np.pi * 4e9 * time)
    assert measure.band_power_dbm(time, in_band, 5e-9, 35e-9) == pytest.approx(0.0, abs=0.05)
    edge = 0.316228 * np.cos(2 * np.pi * 4.4e9 * time)
    assert measure.band_power_dbm(time, edge, 5e-9, 35e-9) == pytest.approx(0.0, abs=0.1)
    outside = 0.316228 * np.cos(2 * np.pi * 2e9 * time) + 1e-4 * np.cos(2 * np.pi * 4e9 * time)
    assert measure.band_power_dbm(time, outside, 5e-9, 35e-9) < -60


def test_burst_without_chip_clock_fails(tmp_path, burst_factory, capsys):
    burst = burst_factory()
    burst.ck = np.full_like(burst.time, 1.2)
    code, figures, err = run_burst(tmp_path, burst, capsys)
    assert code != 0 and not figures
    assert "chip clock" in err


def test_short_burst_fails(tmp_path, burst_factory, capsys):
    code, figures, err = run_burst(tmp_path, burst_factory(stop=80e-9), capsys)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["burst", "--dir", str(tmp_path)]) != 0
    assert "no such file" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    time = np.arange(0, 1e-9, 1e-11)
    write_wrdata(tmp_path / "burst.txt", time, {"v(rfout)": time, "v(ck)": time})
    assert post.main(["burst", "--dir", str(tmp_path)]) != 0
    assert "no vector" in capsys.readouterr().err


def test_recover_chips_needs_a_carrier():
    with pytest.raises(MeasureError):
        measure.recover_chips(np.zeros(100, dtype=complex), prbs.chips(100))


def test_leading_matches():
    assert measure.leading_matches([1, 0, 1, 1], [1, 0, 1, 1]) == 4
    assert measure.leading_matches([1, 0, 0, 1], [1, 0, 1, 1]) == 2
    assert measure.leading_matches([0, 0, 1, 1], [1, 0, 1, 1]) == 0


def test_carrier_and_key_edge_are_printed(tmp_path, burst_factory, capsys):
    code, figures, _ = run_burst(tmp_path, burst_factory(), capsys)
    assert code == 0
    assert figures["carrier_ghz"] == pytest.approx(4.0, abs=0.002)
    assert figures["keyon_edge_ps"] == pytest.approx(40.0, abs=2.0)
    # the synthetic tank starts 1 ns after enable at its final frequency
    assert figures["f_settle_ns"] == pytest.approx(1.0, abs=0.3)


@pytest.mark.parametrize("carrier", [3.97e9, 4.03e9])
def test_burst_off_the_trimmed_carrier_fails(tmp_path, burst_factory, capsys, carrier):
    code, figures, err = run_burst(tmp_path, burst_factory(carrier=carrier), capsys)
    assert code != 0 and not figures
    assert "carrier" in err


def test_burst_without_key_record_fails(tmp_path, burst_factory, capsys):
    burst = burst_factory()
    burst.keyon = np.zeros_like(burst.time)
    code, figures, err = run_burst(tmp_path, burst, capsys)
    assert code != 0 and "never switches" in err


def chirp(time, start, final, offset, tau):
    """A tank whose frequency decays from final * (1 + offset) toward final with time constant tau."""
    frequency = final * (1 + offset * np.exp(-np.maximum(time - start, 0) / tau))
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    return np.where(time < start, 0.0, np.sin(phase))


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_frequency_settle_of_a_chirp(tau):
    # 4 % decaying to 0.5 % takes tau * ln 8 after the start at 3 ns, with enable at 2 ns.
    time = np.arange(0, 60e-9, 2e-12)
    settle, final = measure.frequency_settle(time, chirp(time, 3e-9, 4e9, 0.04, tau), 2e-9)
    assert final == pytest.approx(4e9, rel=1e-3)
    assert settle * 1e9 == pytest.approx(1 + tau * 1e9 * np.log(8), abs=0.3)


def test_frequency_settle_fails_when_still_drifting():
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(MeasureError):
        measure.frequency_settle(time, chirp(time, 3e-9, 4e9, 0.2, 40e-9), 2e-9)


def test_frequency_settle_fails_without_cycles():
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(MeasureError):
        measure.frequency_settle(time, np.zeros_like(time), 2e-9)


def test_rise_time_reads_the_first_edge_after_the_start():
    time = np.arange(0, 10e-9, 1e-12)
    early = np.clip((time - 1e-9) / 20e-12, 0, 1)
    late = np.clip((time - 5e-9) / 200e-12, 0, 1)
    signal = 1.2 * np.where(time < 3e-9, early, late)
    assert measure.rise_time(time, signal, 3e-9) * 1e12 == pytest.approx(160.0, abs=2.0)
    assert measure.rise_time(time, 1.2 * early, 0.0) * 1e12 == pytest.approx(16.0, abs=2.0)


def test_driver_output_dc_over_the_band_power_window(tmp_path, burst_factory, capsys):
    # dp sits at 0.6 V through the chips and far off it before the release and after chip 100,
    # so only the band power window reads 0.6 V.
    burst = burst_factory()
    end_of_chip_100 = burst.release + 100e-9 + 0.12e-9
    burst.dp = np.where(burst.time < burst.release, 1.1, np.where(burst.time > end_of_chip_100 + 0.5e-9, 0.1, 0.6))
    code, figures, _ = run_burst(tmp_path, burst, capsys)
    assert code == 0
    assert figures["dp_v"] == pytest.approx(0.6, abs=1e-3)


def test_driver_output_dc_follows_the_node(tmp_path, burst_factory, capsys):
    burst = burst_factory()
    burst.dp = np.full_like(burst.time, 0.45)
    assert run_burst(tmp_path, burst, capsys)[1]["dp_v"] == pytest.approx(0.45, abs=1e-3)
    burst.dp = np.full_like(burst.time, 0.9)
    assert run_burst(tmp_path, burst, capsys)[1]["dp_v"] == pytest.approx(0.9, abs=1e-3)


def test_extracted_driver_output_name_is_read(tmp_path, burst_factory, capsys):
    burst = burst_factory()
    vectors = burst.vectors()
    vectors["v(xdut.xcore.xdriver_dp)"] = np.full_like(burst.time, 0.52)
    del vectors["v(dp)"]
    write_wrdata(tmp_path / "burst.txt", burst.time, vectors)
    assert post.main(["burst", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dp_v"]) == pytest.approx(0.52, abs=1e-3)


def test_burst_without_driver_output_fails(tmp_path, burst_factory, capsys):
    burst = burst_factory()
    vectors = burst.vectors()
    del vectors["v(dp)"]
    write_wrdata(tmp_path / "burst.txt", burst.time, vectors)
    assert post.main(["burst", "--dir", str(tmp_path)]) != 0
    out = capsys.readouterr()
    assert not out.out and "dp" in out.err
