import numpy as np
import pytest

from gazmit import measure, post, prbs

from conftest import write_wrdata


def logic_record(path, chips=None, release=12e-9, latency=0.3e-9, complement=True, stop=130e-9, vdd=1.2):
    time = np.arange(0, stop, 5e-12)
    count = int((stop - release) / 1e-9) + 2
    chips = prbs.chips(count) if chips is None else np.asarray(chips)
    index = np.clip(np.floor((time - release - latency) / 1e-9).astype(int), 0, len(chips) - 1)
    data = vdd * chips[index]
    clock = np.where(time < release, vdd, np.where(np.mod(time - release, 1e-9) < 0.5e-9, vdd, 0.0))
    enable = np.where(time < 1e-9, 0.0, vdd)
    write_wrdata(path / "logic.txt", time, {"v(ck)": clock, "v(d)": data, "v(rst)": 0 * time,
                                            "v(db)": vdd - data if complement else data, "v(en)": enable})


def run(tmp_path, capsys):
    code = post.main(["logic", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


@pytest.mark.parametrize("latency", [0.1e-9, 0.45e-9])
def test_correct_register_reads_100_chips(tmp_path, capsys, latency):
    logic_record(tmp_path, latency=latency)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["chips_matched"] == 100 and figures["db_errors"] == 0
    assert figures["chip_period_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("flipped", [1, 16, 60])
def test_flipped_chip_reads_the_chips_before_it(tmp_path, capsys, flipped):
    chips = prbs.chips(130).copy()
    chips[flipped - 1] ^= 1
    logic_record(tmp_path, chips=chips)
    assert run(tmp_path, capsys)[1]["chips_matched"] == flipped - 1


def test_db_equal_to_d_is_counted(tmp_path, capsys):
    logic_record(tmp_path, complement=False)
    assert run(tmp_path, capsys)[1]["db_errors"] == 100


def test_short_record_fails(tmp_path, capsys):
    logic_record(tmp_path, stop=80e-9)
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "fewer than 100" in err


def test_missing_record_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and "no such file" in err


def test_chip_levels_sample_the_middle_of_each_chip():
    time = np.arange(0, 10e-9, 1e-12)
    data = np.where(np.mod(time, 2e-9) < 1e-9, 1.2, 0.0)
    levels = measure.chip_levels(time, data, [1e-9, 2e-9, 3e-9, 4e-9], 1e-9)
    assert list(levels) == [1, 0, 1, 0]
