import numpy as np
import pytest

from gazmit import measure, post
from gazmit.waveform import MeasureError

from conftest import write_wrdata

TIME = np.arange(0, 33e-9, 5e-12)
KEY_FALL = 24e-9
LEAK = 10 ** (-30 / 20)


def record(data, frequency=4e9, gain=0.3, leak=LEAK, ramp_db=0.0, vco_ramp_db=None, key=1.0, phase=0.7,
           isolation=0.01):
    """Data held high (+1) or low (-1); the key opens the switch at `key` and falls to `isolation` at 24 ns."""
    omega = 2 * np.pi * frequency
    key = np.where(TIME < KEY_FALL, key, isolation)
    ramp = 10 ** (ramp_db / 20 * (TIME / TIME[-1]))
    vco_ramp = ramp if vco_ramp_db is None else 10 ** (vco_ramp_db / 20 * (TIME / TIME[-1]))
    vco = vco_ramp * np.cos(omega * TIME)
    rfout = key * gain * ramp * (data * np.cos(omega * TIME + phase) + leak * np.cos(omega * TIME + phase + 0.4))
    return TIME, rfout, vco


def figures(low_vco_ramp_db=None, **options):
    high = record(+1, **options)
    low = record(-1, vco_ramp_db=low_vco_ramp_db, **options)
    return measure.carrier_figures(high, low, 20e-9, 24e-9, 29e-9, 33e-9)


def test_leak_of_minus_30_db_reads_30_db():
    suppression, on_off = figures()
    assert suppression == pytest.approx(30, abs=0.5)
    assert on_off == pytest.approx(40, abs=0.1)


def test_common_ramp_of_1_db_still_reads_30_db():
    assert figures(ramp_db=1.0)[0] == pytest.approx(30, abs=0.5)


def test_offset_of_50_mhz_still_reads_30_db():
    assert figures(frequency=4.05e9)[0] == pytest.approx(30, abs=0.5)


def test_vco_drift_between_the_data_runs_fails():
    with pytest.raises(MeasureError, match="envelope differs"):
        figures(low_vco_ramp_db=1.0)


def test_suppression_uses_difference_over_sum():
    # A larger leak must read lower, and a swapped sign of the data must not change the figure.
    small = figures(leak=10 ** (-40 / 20))[0]
    large = figures(leak=10 ** (-20 / 20))[0]
    assert small == pytest.approx(40, abs=0.5) and large == pytest.approx(20, abs=0.5)


def test_carrier_bench_from_records(tmp_path, capsys):
    for label, data in (("high", 1), ("low", -1)):
        time, rfout, vco = record(data, isolation=0.001)
        write_wrdata(tmp_path / f"carrier_{label}.txt", time, {"v(rfout)": rfout, "v(outp)": 0.6 + vco / 2,
                                                                "v(outn)": 0.6 - vco / 2})
    assert post.main(["carrier", "--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["suppression_db"]) == pytest.approx(30, abs=0.5)
    assert float(out["on_off_db"]) == pytest.approx(60, abs=0.1)


def test_carrier_bench_missing_run_fails(tmp_path, capsys):
    time, rfout, vco = record(1)
    write_wrdata(tmp_path / "carrier_high.txt", time, {"v(rfout)": rfout, "v(outp)": vco, "v(outn)": -vco})
    assert post.main(["carrier", "--dir", str(tmp_path)]) != 0
    assert "carrier_low.txt" in capsys.readouterr().err


def test_flat_vco_fails():
    time, rfout, vco = record(1)
    flat = (time, rfout, np.zeros_like(vco))
    with pytest.raises(MeasureError):
        measure.carrier_figures(flat, flat, 20e-9, 24e-9, 29e-9, 33e-9)


def test_on_off_is_on_over_off():
    # A switch that isolates less must read less, and the ratio is not inverted.
    assert figures(isolation=0.1)[1] == pytest.approx(20, abs=0.1)
    assert figures(isolation=0.001)[1] == pytest.approx(60, abs=0.1)


def test_record_ending_before_the_off_window_fails(tmp_path, capsys):
    for label, data in (("high", 1), ("low", -1)):
        time, rfout, vco = record(data)
        keep = time < 24e-9
        write_wrdata(tmp_path / f"carrier_{label}.txt", time[keep], {"v(rfout)": rfout[keep],
                                                                      "v(outp)": vco[keep], "v(outn)": -vco[keep]})
    assert post.main(["carrier", "--dir", str(tmp_path)]) != 0
    assert "key-off window" in capsys.readouterr().err


@pytest.mark.parametrize("frequency, passes", [(4.0e9, True), (4.03e9, True), (3.95e9, False), (4.05e9, False)])
def test_carrier_bench_checks_the_carrier_within_1_percent(tmp_path, capsys, frequency, passes):
    for label, data in (("high", 1), ("low", -1)):
        time, rfout, vco = record(data, frequency=frequency, isolation=0.001)
        write_wrdata(tmp_path / f"carrier_{label}.txt", time, {"v(rfout)": rfout, "v(outp)": 0.6 + vco / 2,
                                                                "v(outn)": 0.6 - vco / 2})
    code = post.main(["carrier", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    assert (code == 0) == passes
    if passes:
        figures = dict(line.split(" = ") for line in out.out.splitlines())
        assert float(figures["carrier_ghz"]) == pytest.approx(frequency / 1e9, abs=0.002)
    else:
        assert "carrier" in out.err
