import numpy as np
import pytest

from gazmit import post

from conftest import write_wrdata

TIME = np.arange(0, 44e-9, 5e-12)
KEY_FALL = 32e-9


def record(path, on=0.15, off=0.0015, frequency=4e9, phase=0.9, off_phase=2.0, stop=None, lo=0.3):
    """RFOUT at the LO frequency: `on` volts of peak until the key falls at 32 ns, `off` after."""
    time = TIME if stop is None else TIME[TIME <= stop]
    omega = 2 * np.pi * frequency
    amplitude = np.where(time < KEY_FALL, on, off)
    shift = np.where(time < KEY_FALL, phase, off_phase)
    vectors = {
        "v(rfout)": amplitude * np.cos(omega * time + shift),
        "v(lop)": 0.9 + lo * np.cos(omega * time),
        "v(lon)": 0.9 - lo * np.cos(omega * time),
    }
    write_wrdata(path / "core.txt", time, vectors)
    return path


def run(folder, capsys):
    code = post.main(["core", "--dir", str(folder), "--window-ns", "25", "32", "--off-window-ns", "37", "44"])
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, printed.err


def test_forty_db_of_isolation_reads_40_db(tmp_path, capsys):
    code, figures, _ = run(record(tmp_path), capsys)
    assert code == 0
    assert figures["on_off_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["on_mv"] == pytest.approx(150.0, rel=0.01)


def test_halved_leak_reads_6_db_more(tmp_path, capsys):
    code, figures, _ = run(record(tmp_path, off=0.00075), capsys)
    assert code == 0 and figures["on_off_db"] == pytest.approx(46.02, abs=0.05)


def test_off_record_louder_than_on_reads_negative(tmp_path, capsys):
    # A key that opens at 32 ns instead of closing must not read as isolation.
    code, figures, _ = run(record(tmp_path, on=0.015, off=1.5, frequency=4.02e9), capsys)
    assert code == 0 and figures["on_off_db"] == pytest.approx(-40.0, abs=0.05)


def test_phase_step_at_the_key_does_not_matter(tmp_path, capsys):
    code, figures, _ = run(record(tmp_path, off_phase=-1.3), capsys)
    assert code == 0 and figures["on_off_db"] == pytest.approx(40.0, abs=0.05)


def test_silent_core_fails(tmp_path, capsys):
    code, figures, error = run(record(tmp_path, on=0.002, off=0.00002), capsys)
    assert code == 1 and not figures and "key-on carrier" in error


def test_short_record_fails(tmp_path, capsys):
    code, figures, error = run(record(tmp_path, stop=40e-9), capsys)
    assert code == 1 and not figures and "key-off window" in error


def test_flat_lo_fails(tmp_path, capsys):
    code, figures, error = run(record(tmp_path, lo=0.0), capsys)
    assert code == 1 and not figures


def test_missing_record_fails(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and not figures and "no such file" in error


def test_garbled_record_fails(tmp_path, capsys):
    record(tmp_path)
    lines = (tmp_path / "core.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "core.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and not figures and "not a number" in error


def test_record_without_rfout_fails(tmp_path, capsys):
    time = TIME
    write_wrdata(tmp_path / "core.txt", time, {"v(lop)": np.cos(time), "v(lon)": -np.cos(time)})
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and not figures and "v(rfout)" in error
