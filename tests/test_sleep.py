import numpy as np
import pytest

from gazmit import post

from conftest import CASES, write_wrdata

TIME = np.concatenate([np.arange(0, 30e-9, 0.1e-9), np.arange(30e-9, 4.025e-6, 1e-9)])
ENABLE = np.where((TIME > 2e-9) & (TIME < 22e-9), 1.2, 0.0)


def run(tmp_path, capsys, current):
    write_wrdata(tmp_path / "sleep.txt", TIME, {"v(en)": ENABLE, "isup": current})
    code = post.main(["sleep", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}, out.err


def test_steady_leakage_is_read_in_microamperes(tmp_path, capsys):
    current = np.where(ENABLE > 0.6, 15e-3, 4e-6)
    code, figures, _ = run(tmp_path, capsys, current)
    assert code == 0
    assert figures["idle_ua"] == pytest.approx(4.0, rel=1e-3)


def test_decaying_recharge_fails(tmp_path, capsys):
    # 6 uA of leakage plus a recharge that is still 10 % of it 1.5 us after enable falls
    recharge = 4e-6 * np.exp(-np.maximum(TIME - 22e-9, 0) / 1e-6)
    code, figures, err = run(tmp_path, capsys, np.where(ENABLE > 0.6, 15e-3, 6e-6 + recharge))
    assert code != 0 and "moving" in err


def test_nanoampere_residue_is_not_a_recharge(tmp_path, capsys):
    # 3 nA over 1 to 2 us and 2 nA at the end, as the slow cold corner gives
    idle = np.where(TIME < 2.022e-6, 3e-9, 2e-9)
    code, figures, err = run(tmp_path, capsys, np.where(ENABLE > 0.6, 15e-3, idle))
    assert code == 0
    assert figures["idle_ua"] == pytest.approx(0.002, rel=0.01)


def test_recharge_of_a_quarter_microampere_fails(tmp_path, capsys):
    idle = np.where(TIME < 2.022e-6, 2.25e-6, 2e-6)
    code, figures, err = run(tmp_path, capsys, np.where(ENABLE > 0.6, 15e-3, idle))
    assert code != 0 and "moving" in err


def test_short_record_fails(tmp_path, capsys):
    keep = TIME < 2e-6
    write_wrdata(tmp_path / "sleep.txt", TIME[keep], {"v(en)": ENABLE[keep], "isup": np.full(keep.sum(), 1e-6)})
    assert post.main(["sleep", "--dir", str(tmp_path)]) != 0


@pytest.mark.parametrize("case", ["garbled_number.txt", "short_row.txt", "no_header.txt", "empty.txt"])
def test_garbled_records_fail(tmp_path, capsys, case):
    (tmp_path / "sleep.txt").write_text((CASES / case).read_text())
    assert post.main(["sleep", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sleep"]) != 0
