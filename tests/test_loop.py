import numpy as np
import pytest

from gazmit import loop, post
from gazmit.waveform import MeasureError

from conftest import write_wrdata

FREQUENCY = np.logspace(3, 11, 321)
S = 2j * np.pi * FREQUENCY


def two_pole(dc, first, second):
    return dc / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


def expected_margin(dc, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if dc / np.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second)), low


def probes(gain, driving=20e3, driven=50e3):
    """Probe records of a transconductor loop with resistive loads on both sides of the break."""
    parallel = driving * driven / (driving + driven)
    transconductance = gain / parallel
    voltage = transconductance * driving + driving / driven
    probe_y = 1 / (1 + voltage)
    probe_x = -voltage / (1 + voltage)
    node = 1 / (1 / driving + transconductance + 1 / driven)
    probe_i = -node / driven
    return probe_x, probe_y, probe_i


def write_record(path, gain, frequency=FREQUENCY, record="stability.txt", driver=None):
    """Writes the bias loop's record and, unless told otherwise, a driver loop record of 20 dB, 30 and 300 MHz."""
    probe_x, probe_y, probe_i = probes(gain)
    vectors = {}
    for name, value in (("x", probe_x), ("y", probe_y), ("i", probe_i)):
        vectors[f"{name}_re"] = value.real
        vectors[f"{name}_im"] = value.imag
    if record == "stability.txt":
        write_record(path, two_pole(10, 30e6, 300e6) if driver is None else driver, frequency,
                     record="driver_stability.txt")
    return write_wrdata(path / record, frequency, vectors)


def run(tmp_path, capsys):
    code = post.main(["stability", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


def test_loop_gain_is_recovered_from_a_loaded_break():
    gain = two_pole(10, 30e6, 300e6)
    assert np.allclose(loop.loop_gain(*probes(gain)), gain, rtol=1e-9)
    probe_x, probe_y, probe_i = probes(gain)
    assert not np.allclose(loop.loop_gain(probe_x, probe_y, -probe_i), gain, rtol=1e-3)


def test_known_margins(tmp_path, capsys):
    for dc, first, second in ((10, 30e6, 300e6), (100, 1e6, 50e6), (30, 10e6, 40e6)):
        margin, unity = expected_margin(dc, first, second)
        write_record(tmp_path, two_pole(dc, first, second))
        code, figures, _ = run(tmp_path, capsys)
        assert code == 0
        assert figures["bias_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
        assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
        assert figures["dc_loop_gain_db"] == pytest.approx(20 * np.log10(dc), abs=0.01)


def test_driver_loop_has_figures_of_its_own(tmp_path, capsys):
    bias_margin = expected_margin(100, 1e6, 50e6)[0]
    driver_margin, driver_unity = expected_margin(30, 10e6, 40e6)
    write_record(tmp_path, two_pole(100, 1e6, 50e6), driver=two_pole(30, 10e6, 40e6))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["bias_phase_margin_deg"] == pytest.approx(bias_margin, abs=0.5)
    assert figures["driver_phase_margin_deg"] == pytest.approx(driver_margin, abs=0.5)
    assert figures["driver_unity_gain_mhz"] == pytest.approx(driver_unity / 1e6, rel=0.01)
    assert abs(figures["driver_phase_margin_deg"] - figures["bias_phase_margin_deg"]) > 5

    (tmp_path / "driver_stability.txt").unlink()
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "no such file" in err

    write_record(tmp_path, two_pole(100, 1e6, 50e6), driver=-two_pole(30, 10e6, 40e6))
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "not negative feedback" in err


def test_sweep_from_high_to_low_frequency_gives_the_same_margin():
    gain = two_pole(100, 1e6, 50e6)
    assert loop.phase_margin(FREQUENCY[::-1], gain[::-1]) == pytest.approx(loop.phase_margin(FREQUENCY, gain))
    assert loop.phase_margin(FREQUENCY, gain)[0] == pytest.approx(expected_margin(100, 1e6, 50e6)[0], abs=0.5)


def test_margin_of_the_lower_and_the_higher_loop_in_either_order():
    weak = loop.phase_margin(FREQUENCY, two_pole(100, 1e6, 20e6))[0]
    strong = loop.phase_margin(FREQUENCY, two_pole(100, 1e6, 400e6))[0]
    assert weak < 45 < strong
    assert weak == pytest.approx(expected_margin(100, 1e6, 20e6)[0], abs=0.5)
    assert strong == pytest.approx(expected_margin(100, 1e6, 400e6)[0], abs=0.5)


def test_loop_that_never_crosses_fails(tmp_path, capsys):
    for gain in (two_pole(0.5, 30e6, 300e6), two_pole(1e6, 1e12, 1e13)):
        write_record(tmp_path, gain)
        code, figures, err = run(tmp_path, capsys)
        assert code != 0 and not figures and "never crosses" in err


def test_double_crossing_fails(tmp_path, capsys):
    resonance = 1 / (1 + S / (2 * np.pi * 2e9 * 20) + (S / (2 * np.pi * 2e9)) ** 2)
    write_record(tmp_path, two_pole(10, 30e6, 1e12) * resonance)
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "crosses 0 dB 3 times" in err


def test_rising_crossing_and_positive_feedback_fail():
    with pytest.raises(MeasureError, match="rises"):
        loop.phase_margin(FREQUENCY, 0.5 * (1 + S / (2 * np.pi * 1e8)) / (1 + S / (2 * np.pi * 1e12)))
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.phase_margin(FREQUENCY, -two_pole(10, 30e6, 300e6))


def test_missing_garbled_or_short_record_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "no such file" in err

    path = write_record(tmp_path, two_pole(10, 30e6, 300e6))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "not a number" in err

    gain = two_pole(10, 30e6, 300e6)
    probe_x, probe_y, probe_i = probes(gain)
    write_wrdata(tmp_path / "stability.txt", FREQUENCY, {"x_re": probe_x.real, "x_im": probe_x.imag,
                                                          "y_re": probe_y.real, "y_im": probe_y.imag})
    code, figures, err = run(tmp_path, capsys)
    assert code != 0 and not figures and "i_re" in err

    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY[:3], gain[:3])
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, gain))
