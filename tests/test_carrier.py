import numpy as np
import pytest

from gazmit import measure, post
from gazmit.waveform import MeasureError

from conftest import write_wrdata

TIME = np.linspace(0, 30e-9, 6001)
KEY_FALL = 22.5e-9
WINDOW = (20e-9, 22.5e-9)
OFF_WINDOW = (27.5e-9, 30e-9)
LEAK = 10 ** (-30 / 20)


def record(data, frequency=4e9, gain=0.3, leak=LEAK, leak_phase=0.4, ramp_db=0.0, vco_ramp_db=None, vco_db=0.0,
           phase=0.7, isolation=0.01):
    """Data held high (+1) or low (-1). With the key off from 22.5 ns only a fixed carrier of `isolation` is left.

    vco_db scales the VCO and RFOUT together, vco_ramp_db ramps the VCO alone.
    """
    omega = 2 * np.pi * frequency
    ramp = 10 ** (ramp_db / 20 * (TIME / TIME[-1]))
    vco_ramp = ramp if vco_ramp_db is None else 10 ** (vco_ramp_db / 20 * (TIME / TIME[-1]))
    vco = 10 ** (vco_db / 20) * vco_ramp * np.cos(omega * TIME)
    on = data * np.cos(omega * TIME + phase) + leak * np.cos(omega * TIME + phase + leak_phase)
    rfout = 10 ** (vco_db / 20) * gain * ramp * np.where(TIME < KEY_FALL, on, isolation * np.cos(omega * TIME + phase))
    return TIME, rfout, vco


def on_off_db(isolation=0.01, leak=LEAK, leak_phase=0.4, data=1):
    """The on/off ratio of a data-high record, and of a data-low one passed in its place."""
    return 20 * np.log10(abs(data + leak * np.exp(1j * leak_phase)) / isolation)


def figures(low_options=None, **options):
    high = record(+1, **options)
    low = record(-1, **{**options, **(low_options or {})})
    return measure.carrier_figures(high, low, *WINDOW, *OFF_WINDOW)


def write_records(path, labels=("high", "low"), **options):
    for label in labels:
        time, rfout, vco = record(+1 if label == "high" else -1, **options)
        write_wrdata(path / f"carrier_{label}.txt", time, {"v(rfout)": rfout, "v(tankp)": 0.6 + vco / 2,
                                                           "v(tankn)": 0.6 - vco / 2})


def bench(path, capsys):
    code = post.main(["carrier", "--dir", str(path)])
    out = capsys.readouterr()
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, values, out.err


# KNOWN ANSWERS

def test_leak_of_minus_30_db_reads_30_db():
    suppression, on_off = figures()
    assert suppression == pytest.approx(30, abs=0.05)
    assert on_off == pytest.approx(on_off_db(), abs=0.05)


@pytest.mark.parametrize("leak_db", [-20, -40])
def test_suppression_follows_the_leak(leak_db):
    assert figures(leak=10 ** (leak_db / 20))[0] == pytest.approx(-leak_db, abs=0.05)


def test_common_ramp_of_1_db_still_reads_30_db():
    assert figures(ramp_db=1.0)[0] == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("frequency", [3.96e9, 4.05e9])
def test_offset_carrier_still_reads_30_db(frequency):
    # Off 4.00 GHz the window ends fall between samples, which read up to 0.25 dB here unless
    # the phasor is integrated over exactly whole cycles.
    assert figures(frequency=frequency)[0] == pytest.approx(30, abs=0.02)


@pytest.mark.parametrize("isolation, on_off", [(0.1, 20), (0.01, 40), (0.001, 60)])
def test_on_off_is_on_over_off(isolation, on_off):
    assert figures(isolation=isolation, leak=0.0)[1] == pytest.approx(on_off, abs=0.05)


def test_on_off_reads_the_data_high_record():
    # An in-phase leak of -10 dB makes the data-high carrier 5.7 dB larger than the data-low one,
    # so swapped records keep the suppression and lower on/off by that much.
    options = {"leak": 10 ** (-10 / 20), "leak_phase": 0.0}
    high, low = record(+1, **options), record(-1, **options)
    right = measure.carrier_figures(high, low, *WINDOW, *OFF_WINDOW)
    swapped = measure.carrier_figures(low, high, *WINDOW, *OFF_WINDOW)
    assert right[0] == pytest.approx(10, abs=0.05) and swapped[0] == pytest.approx(10, abs=0.05)
    assert right[1] == pytest.approx(on_off_db(**options), abs=0.05)
    assert swapped[1] == pytest.approx(on_off_db(data=-1, **options), abs=0.05)
    assert right[1] - swapped[1] == pytest.approx(5.69, abs=0.05)


# FAILURES

@pytest.mark.parametrize("vco_db", [0.1, -0.1])
def test_vco_envelope_differing_between_the_runs_fails(vco_db):
    with pytest.raises(MeasureError, match="envelope differs"):
        figures(low_options={"vco_db": vco_db})


def test_vco_envelope_within_the_limit_passes():
    assert figures(low_options={"vco_db": 0.03})[0] == pytest.approx(30, abs=0.05)


def resampled(record_, step_of_phase):
    """The record on the time points of a solver whose step follows the carrier phase."""
    time, rfout, vco = record_
    points = [0.0]
    while points[-1] < TIME[-1]:
        points.append(points[-1] + step_of_phase(2 * np.pi * 4e9 * points[-1]))
    points = np.array(points[:-1])
    return points, np.interp(points, time, rfout), np.interp(points, time, vco)


def test_vco_envelope_on_uneven_time_points_passes():
    # Steps of 9.5 to 11.5 ps, short near the crests in one run and near the zero crossings in
    # the other. A mean of the squared samples reads the same VCO 0.4 dB apart.
    high = resampled(record(+1), lambda phase: 10.5e-12 - 1e-12 * np.cos(2 * phase))
    low = resampled(record(-1), lambda phase: 10.5e-12 + 1e-12 * np.cos(2 * phase))
    suppression, _ = measure.carrier_figures(high, low, *WINDOW, *OFF_WINDOW)
    assert suppression == pytest.approx(30, abs=0.1)


def test_vco_ramp_in_one_run_only_fails():
    with pytest.raises(MeasureError, match="envelope differs"):
        figures(low_options={"vco_ramp_db": 1.0})


def test_flat_vco_fails():
    time, rfout, vco = record(1)
    flat = (time, rfout, np.zeros_like(vco))
    with pytest.raises(MeasureError):
        measure.carrier_figures(flat, flat, *WINDOW, *OFF_WINDOW)


def test_zero_key_off_carrier_fails():
    with pytest.raises(MeasureError, match="zero"):
        figures(isolation=0.0)


# POST SCRIPT

def test_carrier_bench_from_records(tmp_path, capsys):
    write_records(tmp_path, isolation=0.001)
    code, values, _ = bench(tmp_path, capsys)
    assert code == 0
    assert values["suppression_db"] == pytest.approx(30, abs=0.05)
    assert values["on_off_db"] == pytest.approx(on_off_db(isolation=0.001), abs=0.05)
    assert values["carrier_ghz"] == pytest.approx(4.0, abs=0.002)


@pytest.mark.parametrize("present, missing", [("high", "low"), ("low", "high")])
def test_carrier_bench_missing_run_fails(tmp_path, capsys, present, missing):
    write_records(tmp_path, labels=(present,))
    code, values, error = bench(tmp_path, capsys)
    assert code != 0 and not values and f"carrier_{missing}.txt" in error


def test_carrier_bench_garbled_record_fails(tmp_path, capsys):
    write_records(tmp_path)
    path = tmp_path / "carrier_low.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values, error = bench(tmp_path, capsys)
    assert code != 0 and not values and "not a number" in error


def test_record_ending_before_the_off_window_fails(tmp_path, capsys):
    for label, data in (("high", 1), ("low", -1)):
        time, rfout, vco = record(data)
        keep = time < 29e-9
        write_wrdata(tmp_path / f"carrier_{label}.txt", time[keep], {"v(rfout)": rfout[keep],
                                                                      "v(outp)": vco[keep], "v(outn)": -vco[keep]})
    code, values, error = bench(tmp_path, capsys)
    assert code != 0 and not values and "key-off window" in error


@pytest.mark.parametrize("frequency, passes", [(4.0e9, True), (4.03e9, True), (3.97e9, True), (3.95e9, False),
                                               (4.05e9, False)])
def test_carrier_bench_checks_the_carrier_within_1_percent(tmp_path, capsys, frequency, passes):
    write_records(tmp_path, frequency=frequency, isolation=0.001)
    code, values, error = bench(tmp_path, capsys)
    assert (code == 0) == passes
    if passes:
        assert values["carrier_ghz"] == pytest.approx(frequency / 1e9, abs=0.002)
    else:
        assert not values and "carrier" in error
