import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "mismatch_table.py"
spec = importlib.util.spec_from_file_location("mismatch_table", TOOL)
mismatch_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_table)

FIGURES = {"vtune_v": 0.68, "dp_v": 0.612, "band_power_dbm": -7.61, "power_mw": 21.3, "wake_ns": 14.1,
           "chips_matched": 100}


def write_run(root, folder, figures=None, post_error=None, deck="vtune_v = 0.68\n"):
    run = root / "spec" / "burst" / folder
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"Circuit: burst\n{deck}")
    if figures is not None:
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    elif post_error is not None:
        (run / "post.log").write_text(f"burst: {post_error}\n")
    return run


def make_runs(root, samples=2, corners=("ss_hot", "ff_low_hot_bcs")):
    for corner in corners:
        write_run(root, corner, FIGURES)
        for index in range(1, samples + 1):
            write_run(root, f"{corner}_sample_{index}", dict(FIGURES, dp_v=0.5 + 0.1 * index,
                                                             band_power_dbm=-8.0 - index))


def run_tool(root, out, samples=2, corners="ss_hot,ff_low_hot_bcs"):
    return mismatch_table.main([str(root), "--corners", corners, "--samples", str(samples), "--run", "abc1234",
                                "--out", str(out)])


def test_every_sample_is_a_row(tmp_path, capsys):
    make_runs(tmp_path)
    out = tmp_path / "mismatch.rst"
    assert run_tool(tmp_path, out) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 6
    assert "ss_hot sample 2: dp_v = 0.700, band_power_dbm = -10.00, power_mw = 21.30, wake_ns = 14.10" in printed[2]
    text = out.read_text()
    assert "abc1234" in text
    assert text.count("     - sample 1") == 2 and text.count("     - nominal") == 2
    assert "0.600 to 0.700" in text and "-10.00 to -9.00" in text


def test_failed_sample_is_a_row_and_fails_the_tool(tmp_path, capsys):
    make_runs(tmp_path)
    (tmp_path / "spec" / "burst" / "ff_low_hot_bcs_sample_2" / "post.log").write_text(
        "burst: the chip clock never switches\n")
    out = tmp_path / "mismatch.rst"
    assert run_tool(tmp_path, out) == 1
    text = out.read_text()
    assert "failed: the chip clock never switches" in text
    assert "1 of 2" in text
    assert "ff_low_hot_bcs sample 2: failed" in capsys.readouterr().out


def test_missing_sample_is_not_run(tmp_path, capsys):
    make_runs(tmp_path, samples=1)
    out = tmp_path / "mismatch.rst"
    assert run_tool(tmp_path, out, samples=2) == 1
    assert out.read_text().count("failed: not run") == 2


def test_run_without_figures_names_its_deck(tmp_path, capsys):
    make_runs(tmp_path, samples=1, corners=("ss_hot",))
    run = tmp_path / "spec" / "burst" / "ss_hot_sample_1"
    (run / "post.log").unlink()
    (run / "run.log").write_text("burst: the VTUNE search did not reach 4.00 GHz within 0.25 % in 6 trials\n")
    out = tmp_path / "mismatch.rst"
    assert run_tool(tmp_path, out, samples=1, corners="ss_hot") == 1
    assert "failed: burst: the VTUNE search" in out.read_text()


@pytest.mark.parametrize("band_power", ["-7.6x", "nan", None])
def test_garbled_post_log_fails(tmp_path, capsys, band_power):
    make_runs(tmp_path, samples=1, corners=("ss_hot",))
    figures = {name: value for name, value in FIGURES.items() if name != "band_power_dbm"}
    if band_power is not None:
        figures["band_power_dbm"] = band_power
    write = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (tmp_path / "spec" / "burst" / "ss_hot_sample_1" / "post.log").write_text(write)
    out = tmp_path / "mismatch.rst"
    assert run_tool(tmp_path, out, samples=1, corners="ss_hot") == 1
    assert "ss_hot sample 1: failed" in capsys.readouterr().out


def test_empty_folder_fails_without_a_document(tmp_path, capsys):
    out = tmp_path / "mismatch.rst"
    assert run_tool(tmp_path, out) == 1
    assert not out.exists()
