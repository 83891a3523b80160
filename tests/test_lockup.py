import numpy as np
import pytest

from gazmit import measure, post, prbs
from gazmit.waveform import MeasureError

from conftest import CASES, write_wrdata


def segment(count):
    """Chips of the sequence from one clock after the seed, whose chip before them is 1."""
    chips = prbs.chips(count + 1)
    assert chips[0] == 1
    return chips[1:]


def lockup_record(path, chips, latency=0.3e-9, first_edge=1.5e-9, complement=True, vdd=1.2):
    chips = np.asarray(chips)
    time = np.arange(0, first_edge + (len(chips) + 1) * 1e-9, 5e-12)
    index = np.floor((time - first_edge - latency) / 1e-9).astype(int)
    data = vdd * np.where(index >= 0, chips[np.clip(index, 0, len(chips) - 1)], 0)
    clock = np.where(time < first_edge - 0.5e-9, vdd, np.where(np.mod(time - first_edge, 1e-9) < 0.5e-9, vdd, 0.0))
    write_wrdata(path / "lockup.txt", time, {"v(ck)": clock, "v(d)": data,
                                             "v(db)": vdd - data if complement else data})


def run(tmp_path, capsys):
    code = post.main(["lockup", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


# RECORDS

@pytest.mark.parametrize("zeros, latency", [(0, 0.3e-9), (3, 0.1e-9), (20, 0.45e-9)])
def test_leading_zeros_give_the_escape(tmp_path, capsys, zeros, latency):
    lockup_record(tmp_path, np.concatenate([np.zeros(zeros, int), segment(70)]), latency=latency)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["escape_chips"] == zeros
    assert figures["sequence_chips"] == 70
    assert figures["db_errors"] == 0
    assert figures["clock_to_data_ns"] == pytest.approx(latency * 1e9, abs=0.01)


def test_flipped_chip_moves_the_escape_past_it(tmp_path, capsys):
    chips = np.concatenate([np.zeros(3, int), segment(80)])
    chips[30] ^= 1
    lockup_record(tmp_path, chips)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["escape_chips"] == 31
    assert figures["sequence_chips"] == 83 - 31


def test_flipped_chip_near_the_end_fails(tmp_path, capsys):
    chips = np.concatenate([np.zeros(3, int), segment(80)])
    chips[60] ^= 1
    lockup_record(tmp_path, chips)
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "fewer than 45" in err


def test_all_zero_output_fails(tmp_path, capsys):
    lockup_record(tmp_path, np.zeros(80, int))
    code, figures, _ = run(tmp_path, capsys)
    assert code != 0 and not figures


def test_db_equal_to_d_is_counted(tmp_path, capsys):
    lockup_record(tmp_path, np.concatenate([np.zeros(5, int), segment(60)]), complement=False)
    assert run(tmp_path, capsys)[1]["db_errors"] == 65


def test_missing_record_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "no such file" in err


@pytest.mark.parametrize("case", ["garbled_number.txt", "short_row.txt", "no_header.txt", "empty.txt"])
def test_garbled_records_fail(tmp_path, capsys, case):
    (tmp_path / "lockup.txt").write_text((CASES / case).read_text())
    assert post.main(["lockup", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


# CHIP STREAMS

def test_zeros_that_the_sequence_holds_belong_to_the_run():
    # The chip before the seed's first chip is 0 and the one before that is 1.
    chips = np.concatenate([np.zeros(10, int), prbs.chips(60)])
    assert measure.lockup_escape(chips) == (9, 61)


def test_run_of_45_chips_is_the_least_accepted():
    assert measure.lockup_escape(np.concatenate([np.zeros(4, int), segment(45)])) == (4, 45)
    with pytest.raises(MeasureError, match="fewer than 45"):
        measure.lockup_escape(np.concatenate([np.zeros(4, int), segment(44)]))


def test_stream_that_falls_back_to_zero_fails():
    chips = np.concatenate([segment(60), np.zeros(40, int)])
    with pytest.raises(MeasureError, match="all zero"):
        measure.lockup_escape(chips)


@pytest.mark.parametrize("chips", [np.zeros(80, int), [0, 1, 2] * 20, [1, 0, 1], np.ones((2, 40), int)])
def test_unusable_streams_fail(chips):
    with pytest.raises(MeasureError):
        measure.lockup_escape(chips)
