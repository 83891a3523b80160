import numpy as np
import pytest

from gazmit import measure, post
from gazmit.waveform import MeasureError

from conftest import write_wrdata

TIME = np.arange(0, 45e-9, 2e-12)


def tank(amplitude, frequency=4e9):
    return 0.6 + 0.5 * amplitude * np.cos(2 * np.pi * frequency * TIME), \
        0.6 - 0.5 * amplitude * np.cos(2 * np.pi * frequency * TIME)


def rising(start, tau, final=1.0):
    return final * np.where(TIME < start, 0.0, 1 - np.exp(-(TIME - start) / tau))


def run_tuning(tmp_path, capsys, low, high):
    for label, (amplitude, frequency) in (("low", low), ("high", high)):
        positive, negative = tank(amplitude, frequency)
        en = np.where(TIME < 2e-9, 0.0, 1.2)
        write_wrdata(tmp_path / f"tuning_{label}.txt", TIME, {"v(en)": en, "v(outp)": positive, "v(outn)": negative})
    code = post.main(["tuning", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


def test_tuning_reads_both_frequencies_and_the_start(tmp_path, capsys):
    code, figures, _ = run_tuning(tmp_path, capsys, (rising(4e-9, 1e-9), 3.7e9), (rising(3e-9, 2e-9), 4.3e9))
    assert code == 0
    assert figures["f_low_ghz"] == pytest.approx(3.7, abs=0.002)
    assert figures["f_high_ghz"] == pytest.approx(4.3, abs=0.002)
    # 1 dB below final is 0.891, reached 2.2 time constants after the start: 3 + 4.4 = 7.4 ns from 2 ns.
    assert 5.4 <= figures["start_ns"] <= 6.6
    # A steady frequency is within 0.5 % from its first cycle, which ends one period after the
    # envelope starts (4 and 3 ns, that is 2 and 1 ns after enable).
    assert 2.0 <= figures["f_settle_vtune02_ns"] <= 2.3
    assert 1.0 <= figures["f_settle_vtune10_ns"] <= 1.3


def test_tuning_with_a_frequency_still_moving_fails(tmp_path, capsys):
    # A sweep of 2 % every 10 ns in the VTUNE 0.2 V run: the settling figure cannot be read.
    positive, negative = tank(rising(3e-9, 1e-9), 4.3e9)
    en = np.where(TIME < 2e-9, 0.0, 1.2)
    sweep = 0.5 * rising(3e-9, 1e-9) * np.cos(2 * np.pi * 4.3e9 * (TIME + 0.5 * 0.02 / 10e-9 * TIME ** 2))
    write_wrdata(tmp_path / "tuning_low.txt", TIME, {"v(en)": en, "v(outp)": 0.6 + sweep, "v(outn)": 0.6 - sweep})
    positive, negative = tank(rising(3e-9, 1e-9), 3.7e9)
    write_wrdata(tmp_path / "tuning_high.txt", TIME, {"v(en)": en, "v(outp)": positive, "v(outn)": negative})
    code = post.main(["tuning", "--dir", str(tmp_path)])
    assert code != 0 and "moving" in capsys.readouterr().err


def test_tuning_orders_low_and_high_whichever_run_they_come_from(tmp_path, capsys):
    code, figures, _ = run_tuning(tmp_path, capsys, (rising(3e-9, 1e-9), 4.25e9), (rising(3e-9, 1e-9), 3.75e9))
    assert figures["f_low_ghz"] == pytest.approx(3.75, abs=0.002)
    assert figures["f_high_ghz"] == pytest.approx(4.25, abs=0.002)


def test_decaying_ring_gives_the_run_length_as_a_lower_bound(tmp_path, capsys):
    # Enable crosses its mid level at 1.999 ns and the record ends at 44.998 ns.
    decay = 2 * np.exp(-np.maximum(TIME - 3e-9, 0) / 8e-9)
    code, figures, err = run_tuning(tmp_path, capsys, (decay, 4e9), (rising(3e-9, 1e-9), 4e9))
    assert code == 0
    assert figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["amplitude_low_v"] < 0.1
    assert "VTUNE 0.2 V" in err and "lower bound" in err


def test_flat_tank_gives_the_lower_bound_and_the_other_frequency(tmp_path, capsys):
    code, figures, err = run_tuning(tmp_path, capsys, (np.zeros_like(TIME), 4e9), (rising(3e-9, 1e-9), 3.7e9))
    assert code == 0
    assert figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["amplitude_low_v"] == 0.0
    assert figures["f_vtune_high_ghz"] == pytest.approx(3.7, abs=0.002)
    assert figures["amplitude_high_v"] == pytest.approx(1.0, rel=0.01)
    for name in ("f_vtune_low_ghz", "f_settle_vtune02_ns", "f_low_ghz", "f_high_ghz"):
        assert name not in figures
    assert "lower bound" in err and "need the frequency at both ends" in err


def test_still_rising_tank_fails(tmp_path, capsys):
    code, figures, err = run_tuning(tmp_path, capsys, (rising(3e-9, 30e-9, 4.0), 4e9), (rising(3e-9, 1e-9), 4e9))
    assert code != 0 and "moving" in err


def test_small_swing_under_the_floor_gives_the_lower_bound_and_its_frequencies(tmp_path, capsys):
    code, figures, err = run_tuning(tmp_path, capsys, (rising(3e-9, 1e-9, 0.4), 4.3e9), (rising(3e-9, 1e-9), 3.7e9))
    assert code == 0
    assert figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["amplitude_low_v"] == pytest.approx(0.4, rel=0.01)
    assert figures["f_low_ghz"] == pytest.approx(3.7, abs=0.002)
    assert figures["f_high_ghz"] == pytest.approx(4.3, abs=0.002)
    assert 1.0 <= figures["f_settle_vtune02_ns"] <= 1.3
    assert "floor" in err and "lower bound" in err


def test_both_ends_under_the_floor_give_the_lower_bound(tmp_path, capsys):
    # A VCO with too little tail current: steady at 0.47 V at one end, still growing at 0.1 V at the other.
    growing = 0.1 * np.exp(np.minimum(TIME - 45e-9, 0) / 20e-9) * (TIME > 3e-9)
    code, figures, err = run_tuning(tmp_path, capsys, (rising(3e-9, 1e-9, 0.47), 4.7e9), (growing, 3.5e9))
    assert code == 0
    assert figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["amplitude_low_v"] == pytest.approx(0.47, rel=0.01)
    assert 0.07 < figures["amplitude_high_v"] < 0.1
    assert figures["f_low_ghz"] == pytest.approx(3.5, abs=0.002)
    assert figures["f_high_ghz"] == pytest.approx(4.7, abs=0.002)
    assert "VTUNE 0.2 V" in err and "VTUNE 1.0 V" in err


def test_just_under_and_just_over_the_floor(tmp_path, capsys):
    code, figures, err = run_tuning(tmp_path, capsys, (rising(3e-9, 1e-9, 0.58), 4e9), (rising(3e-9, 1e-9), 4e9))
    assert code == 0 and figures["start_ns"] == pytest.approx(43.0, abs=0.01) and "lower bound" in err
    code, figures, err = run_tuning(tmp_path, capsys, (rising(3e-9, 1e-9, 0.62), 4e9), (rising(3e-9, 1e-9), 4e9))
    # 1 dB under final is crossed at 5.2 ns, and the window from 5 to 6 ns is already inside the
    # band, so the last window outside ends at 5 ns, 3.0 ns after enable.
    assert code == 0 and figures["start_ns"] == pytest.approx(3.0, abs=0.01) and "lower bound" not in err


def test_lower_bound_follows_the_run_length(tmp_path, capsys):
    short = TIME < 35e-9
    en = np.where(TIME[short] < 2e-9, 0.0, 1.2)
    for label, amplitude in (("low", 0.3), ("high", 1.0)):
        carrier = 0.5 * rising(3e-9, 1e-9, amplitude)[short] * np.cos(2 * np.pi * 4e9 * TIME[short])
        write_wrdata(tmp_path / f"tuning_{label}.txt", TIME[short],
                     {"v(en)": en, "v(outp)": 0.6 + carrier, "v(outn)": 0.6 - carrier})
    assert post.main(["tuning", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["start_ns"]) == pytest.approx(33.0, abs=0.01)


def test_oscillator_start_of_a_normal_start_is_kept():
    # 1 dB under final (0.891 of it) is reached 2.2 time constants after the start, at 6.2 ns.
    # The last 1 ns window under it ends at 6 ns, 4 ns after enable.
    differential = rising(4e-9, 1e-9, 0.9) * np.cos(2 * np.pi * 4e9 * TIME)
    start, final, bounded = measure.oscillator_start(TIME, differential, 2e-9)
    assert not bounded
    assert final == pytest.approx(0.9, rel=0.01)
    assert start == pytest.approx(4.0e-9, abs=0.01e-9)


def test_oscillator_start_under_the_floor_is_bounded():
    differential = rising(3e-9, 1e-9, 0.45) * np.cos(2 * np.pi * 4e9 * TIME)
    start, final, bounded = measure.oscillator_start(TIME, differential, 2e-9)
    assert bounded
    assert start == pytest.approx(TIME[-1] - 2e-9)
    assert final == pytest.approx(0.45, rel=0.01)


def test_oscillator_start_of_a_garbled_record_fails():
    differential = rising(3e-9, 1e-9, 0.45) * np.cos(2 * np.pi * 4e9 * TIME)
    broken = differential.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.oscillator_start(TIME, broken, 2e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.oscillator_start(TIME, differential[:-5], 2e-9)
    with pytest.raises(MeasureError, match="time does not rise"):
        measure.oscillator_start(TIME[::-1], differential, 2e-9)
    with pytest.raises(MeasureError, match="enable"):
        measure.oscillator_start(TIME, differential, 50e-9)
    with pytest.raises(MeasureError, match="settling window"):
        measure.oscillator_start(TIME[TIME < 8e-9], differential[TIME < 8e-9], 2e-9)


def test_garbled_or_missing_record_fails_when_the_vco_never_starts(tmp_path, capsys):
    code, figures, _ = run_tuning(tmp_path, capsys, (np.zeros_like(TIME), 4e9), (np.zeros_like(TIME), 4e9))
    assert code == 0 and figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    (tmp_path / "tuning_high.txt").unlink()
    assert post.main(["tuning", "--dir", str(tmp_path)]) != 0
    out = capsys.readouterr()
    assert not out.out and "no such file" in out.err
    run_tuning(tmp_path, capsys, (np.zeros_like(TIME), 4e9), (np.zeros_like(TIME), 4e9))
    rows = "".join(f"{index}e-9 1.2 0.6 0.6\n" for index in range(12))
    (tmp_path / "tuning_low.txt").write_text("time v(en) v(outp) v(outn)\n" + rows + "13e-9 1.2 0.6 nan?\n")
    assert post.main(["tuning", "--dir", str(tmp_path)]) != 0
    out = capsys.readouterr()
    assert not out.out and "not a number" in out.err


def run_bias(tmp_path, capsys, reference, tails=(), design_ua=100):
    vectors = {"v(en)": np.where(TIME < 2e-9, 0.0, 1.2), "iref": reference}
    if not isinstance(tails, dict):
        tails = {f"itail{index}": tail for index, tail in enumerate(tails)}
    vectors.update(tails)
    write_wrdata(tmp_path / "bias.txt", TIME, vectors)
    code = post.main(["bias", "--dir", str(tmp_path), "--design-ua", str(design_ua)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


def test_bias_start_of_an_exponential(tmp_path, capsys):
    # 1 % of final is reached 4.6 time constants after the start: 2.5 + 4.6 = 7.1 ns, 5.1 ns after enable.
    code, figures, _ = run_bias(tmp_path, capsys, rising(2.5e-9, 1e-9, 100e-6), [rising(3e-9, 2e-9, 8e-3)])
    assert code == 0
    assert figures["start_ns"] == pytest.approx(5.1, abs=0.15)
    assert figures["reference_ua"] == pytest.approx(100, rel=0.001)
    assert figures["tail1_start_ns"] == pytest.approx(1 + 2 * 4.605, abs=0.2)


def test_bias_stuck_at_zero_prints_the_run_length_as_a_lower_bound(tmp_path, capsys):
    # Enable crosses its mid level at 1.999 ns and the record ends at 44.998 ns.
    code, figures, err = run_bias(tmp_path, capsys, np.zeros_like(TIME), [np.zeros_like(TIME)])
    assert code == 0
    assert figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["tail1_start_ns"] == pytest.approx(43.0, abs=0.01)
    assert "floor" in err and "lower bound" in err


def test_bias_under_the_floor_prints_the_run_length_as_a_lower_bound(tmp_path, capsys):
    code, figures, err = run_bias(tmp_path, capsys, rising(2.5e-9, 1e-9, 70e-6))
    assert code == 0
    assert figures["start_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["reference_ua"] == pytest.approx(70, rel=0.001)
    assert "lower bound" in err


def test_bias_lower_bound_follows_the_run_length(tmp_path, capsys):
    short = TIME < 35e-9
    vectors = {"v(en)": np.where(TIME[short] < 2e-9, 0.0, 1.2), "iref": 1e-9 * np.ones(np.count_nonzero(short))}
    write_wrdata(tmp_path / "bias.txt", TIME[short], vectors)
    assert post.main(["bias", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr()
    assert float(out.out.splitlines()[0].split(" = ")[1]) == pytest.approx(33.0, abs=0.01)


def test_bias_just_over_the_floor_is_measured(tmp_path, capsys):
    code, figures, err = run_bias(tmp_path, capsys, rising(2.5e-9, 1e-9, 80e-6))
    assert code == 0
    assert figures["start_ns"] == pytest.approx(5.1, abs=0.15)
    assert "lower bound" not in err


def test_bias_tail_is_read_through_its_ripple(tmp_path, capsys):
    # 30 % ripple at 4 GHz; the tail enters 1 % of final 4.6 time constants after 3 ns.
    ripple = 1 + 0.3 * np.sin(2 * np.pi * 4e9 * TIME)
    for tau, expected in ((1e-9, 1 + 4.605), (2e-9, 1 + 2 * 4.605)):
        code, figures, _ = run_bias(tmp_path, capsys, rising(2.5e-9, 1e-9, 100e-6), [rising(3e-9, tau, 2e-3) * ripple])
        assert code == 0
        assert figures["tail1_start_ns"] == pytest.approx(expected, abs=0.2)


def test_bias_tail_ripple_off_the_span_is_read():
    # 30 % ripple at 8.6 GHz, 8.6 cycles in the 1 ns span; one mean leaves 1.1 % of it.
    ripple = 1 + 0.3 * np.sin(2 * np.pi * 8.6e9 * TIME)
    start, final, bounded = measure.reference_start(TIME, rising(3e-9, 2e-9, 2e-3) * ripple, 2e-9, floor=0.0,
                                                    span=1e-9)
    assert start == pytest.approx(1e-9 + 2 * 4.605e-9, abs=0.2e-9)
    assert final == pytest.approx(2e-3, rel=0.002) and not bounded


def test_bias_ripple_wider_than_the_band_needs_the_average():
    ripple = 1 + 0.3 * np.sin(2 * np.pi * 4e9 * TIME)
    current = rising(2.5e-9, 1e-9, 100e-6) * ripple
    start, final, bounded = measure.reference_start(TIME, current, 2e-9, floor=75e-6, span=1e-9)
    assert start == pytest.approx(5.1e-9, abs=0.15e-9) and final == pytest.approx(100e-6, rel=0.01) and not bounded
    with pytest.raises(MeasureError):
        measure.reference_start(TIME, current, 2e-9, floor=75e-6)


def test_bias_garbled_or_missing_record_fails(tmp_path, capsys):
    rows = "".join(f"{index}e-9 1.2 1e-4\n" for index in range(12))
    (tmp_path / "bias.txt").write_text("time v(en) iref\n" + rows + "13e-9 1.2 nan?\n")
    assert post.main(["bias", "--dir", str(tmp_path)]) != 0
    assert "not a number" in capsys.readouterr().err
    (tmp_path / "bias.txt").unlink()
    assert post.main(["bias", "--dir", str(tmp_path)]) != 0
    assert "no such file" in capsys.readouterr().err


def test_bias_still_rising_fails(tmp_path, capsys):
    code, figures, err = run_bias(tmp_path, capsys, rising(2.5e-9, 40e-9, 300e-6))
    assert code != 0 and "moving" in err


def test_settle_time_picks_the_last_entry():
    ends = np.arange(1, 41) * 1e-9
    envelope = np.ones(40)
    envelope[[3, 12]] = 0.5
    settled, final = measure.settle_time(ends, envelope, band_db=1.0)
    assert settled == pytest.approx(13e-9)
    envelope = np.ones(40)
    envelope[[12, 3]] = 0.5
    assert measure.settle_time(ends, envelope, band_db=1.0)[0] == pytest.approx(13e-9)


def test_record_without_enable_needs_the_enable_time(tmp_path, capsys):
    positive, negative = tank(rising(3e-9, 1e-9))
    for label in ("low", "high"):
        write_wrdata(tmp_path / f"tuning_{label}.txt", TIME, {"v(outp)": positive, "v(outn)": negative})
    assert post.main(["tuning", "--dir", str(tmp_path)]) != 0
    assert "enable" in capsys.readouterr().err
    assert post.main(["tuning", "--dir", str(tmp_path), "--enable-ns", "2"]) == 0
