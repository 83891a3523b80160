import numpy as np
import pytest

from gazmit import measure, post, prbs
from gazmit.waveform import MeasureError

from conftest import CASES, write_wrdata

VDD = 1.2
CARRIER = 4e9
DELAY = 0.12e-9


def burst_segment(time, enable, stop, chips, overshoot_db=0.0, tau=6e-9, amplitude=0.3, phase=1.1):
    """RFOUT, chip clock and data of one burst from enable until stop, released 10 ns after enable."""
    release = enable + 10e-9
    inside = (time >= release) & (time < stop)
    index = np.clip(np.floor((time - release - DELAY) / 1e-9).astype(int), 0, len(chips) - 1)
    sign = 2.0 * chips[index] - 1.0
    gain = 1 + (10 ** (overshoot_db / 20) - 1) * np.exp(-np.maximum(time - release, 0) / tau)
    rfout = np.where(inside, amplitude * gain * sign * np.cos(2 * np.pi * CARRIER * time + phase), 0.0)
    clock_phase = np.mod(time - release, 1e-9)
    clock = np.where(inside, np.where(clock_phase < 0.5e-9, VDD, 0.0), VDD)
    data = np.where(inside, VDD * chips[index], VDD)
    return inside, rfout, clock, data


def restart_record(path, sleep=3e-9, overshoot_db=0.0, second_chips=None, stop=None, swapped=False, step=5e-12):
    """Two bursts from the seed: EN high from 2 to 42 ns, low for the sleep, then high to the end."""
    first, fall = 2e-9, 42e-9
    second = fall + sleep
    stop = second + 123e-9 if stop is None else stop
    time = np.arange(0, stop, step)
    chips = prbs.chips(160)
    second_chips = chips if second_chips is None else second_chips
    keep_first, rf_first, ck_first, d_first = burst_segment(time, first, fall, chips)
    keep_second, rf_second, ck_second, d_second = burst_segment(time, second, stop, second_chips,
                                                                overshoot_db=overshoot_db)
    enable = np.where(((time >= first) & (time < fall)) | (time >= second), VDD, 0.0)
    if swapped:
        enable = VDD - enable
    powered = ((time >= first + 1e-9) & (time < fall)) | (time >= second + 1e-9)
    tank = np.where(powered, 0.4 * np.cos(2 * np.pi * CARRIER * time), 0.0)
    clock = np.where(keep_first, ck_first, ck_second)
    data = np.where(keep_first, d_first, d_second)
    return write_wrdata(path / "restart.txt", time, {
        "v(en)": enable, "v(rfout)": rf_first + rf_second, "v(xdut.tankp)": 0.6 + tank,
        "v(xdut.tankn)": 0.6 - tank, "v(xdut.ck)": clock, "v(xdut.d)": data,
        "isup": np.full_like(time, 0.02), "v(vsup)": np.full_like(time, VDD),
        "v(xdut.keyon)": np.where(keep_first | keep_second, VDD, 0.0)})


def run(tmp_path, capsys, **options):
    restart_record(tmp_path, **options)
    code = post.main(["restart", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


# WHOLE RECORD

def test_clean_restart_reads_both_bursts(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["chips_matched"] == 100
    assert figures["sleep_ns"] == pytest.approx(3.0, abs=0.02)
    # the output starts at the release, 10 ns after each EN rise, and the chips follow it by 0.12 ns
    assert figures["wake_ns"] == pytest.approx(10.12, abs=0.05)
    assert figures["first_wake_ns"] == pytest.approx(10.12, abs=0.05)
    assert figures["first_chips_matched"] == figures["first_chips_read"] == 29
    assert figures["envelope_mv"] == pytest.approx(300 / np.sqrt(2), rel=0.01)


def test_wake_up_counts_from_the_second_rise(tmp_path, capsys):
    short = run(tmp_path, capsys, sleep=3e-9)[1]
    long = run(tmp_path, capsys, sleep=30e-9)[1]
    assert long["sleep_ns"] == pytest.approx(30.0, abs=0.02)
    assert long["wake_ns"] == pytest.approx(short["wake_ns"], abs=0.02)


def test_overshoot_after_the_sleep_delays_the_second_burst_alone(tmp_path, capsys):
    # 2.5 dB high at the release, decaying with 6 ns: the envelope comes within 1 dB 6.03 ns after the
    # release, so the first chip wholly inside starts 6 to 7 ns after chip 1.
    code, figures, _ = run(tmp_path, capsys, overshoot_db=2.5)
    assert code == 0
    assert 16.0 <= figures["wake_ns"] <= 17.2
    assert figures["first_wake_ns"] == pytest.approx(10.12, abs=0.05)
    assert figures["chips_matched"] == 100


def test_sequence_that_runs_on_through_the_sleep_fails_the_chips(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, second_chips=prbs.chips(200)[29:189])
    assert code == 0
    assert figures["chips_matched"] < 10
    assert figures["first_chips_matched"] == 29


def test_enable_of_the_wrong_polarity_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, swapped=True)
    assert code != 0 and figures == {}
    assert "rise, fall and rise again" in err


def test_record_that_ends_before_chip_100_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, stop=45e-9 + 90e-9)
    assert code != 0 and figures == {}


def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["restart", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled_number.txt", "short_row.txt", "no_header.txt", "empty.txt"])
def test_garbled_records_fail(tmp_path, capsys, case):
    (tmp_path / "restart.txt").write_text((CASES / case).read_text())
    assert post.main(["restart", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


# MEASURES

def test_restart_edges_of_a_known_record():
    time = np.linspace(0, 100e-9, 1001)
    enable = np.where(((time > 2e-9) & (time < 42e-9)) | (time > 52e-9), 1.2, 0.0)
    first, fall, second = measure.restart_edges(time, enable)
    assert first == pytest.approx(2.05e-9, abs=0.06e-9)
    assert fall == pytest.approx(41.95e-9, abs=0.06e-9)
    assert second == pytest.approx(52.05e-9, abs=0.06e-9)


@pytest.mark.parametrize("windows", [[(2e-9, 42e-9)], [(2e-9, 42e-9), (52e-9, 60e-9), (70e-9, 1)]])
def test_restart_edges_need_exactly_one_sleep(windows):
    time = np.linspace(0, 100e-9, 1001)
    enable = np.zeros_like(time)
    for start, stop in windows:
        enable[(time > start) & (time < stop)] = 1.2
    with pytest.raises(MeasureError):
        measure.restart_edges(time, enable)


def test_restart_edges_of_a_garbled_record_fail():
    with pytest.raises(MeasureError):
        measure.restart_edges(np.linspace(0, 1e-7, 100), np.zeros(99))
    with pytest.raises(MeasureError):
        measure.restart_edges(np.linspace(0, 1e-7, 100), np.full(100, 1.2))


@pytest.mark.parametrize("early", [1.3, 0.85])
def test_settle_against_a_given_final(early):
    # 1.3 is 2.3 dB over and 0.85 is 1.4 dB under the final of 1.0, and 1.05 is inside
    starts = np.arange(10) * 1e-9
    envelope = np.array([0.0, 0.5, early, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    wake, index = measure.settle_against(starts, envelope, 1e-9, 0.0, 1.0, stop=10e-9)
    assert index == 3 and wake == pytest.approx(3e-9)
    wake, index = measure.settle_against(starts, envelope, 1e-9, -2e-9, 1.0, stop=10e-9)
    assert wake == pytest.approx(5e-9)
    # the chips after stop are not judged, however far out they lie
    envelope[8:] = 3.0
    wake, index = measure.settle_against(starts, envelope, 1e-9, 0.0, 1.0, stop=8e-9)
    assert index == 3


def test_settle_against_fails_without_chips_in_the_band():
    starts = np.arange(10) * 1e-9
    envelope = np.array([0.0, 0.5, 1.3, 1.15, 1.05, 1.0, 1.0, 1.0, 1.3, 1.0])
    with pytest.raises(MeasureError):
        measure.settle_against(starts, envelope, 1e-9, 0.0, 1.0, stop=10e-9)
    with pytest.raises(MeasureError):
        measure.settle_against(starts, envelope, 1e-9, 0.0, 0.0, stop=10e-9)
    with pytest.raises(MeasureError):
        measure.settle_against(starts, envelope, 1e-9, 0.0, 1.0, stop=3e-9)
