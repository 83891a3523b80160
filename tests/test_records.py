import json

import numpy as np
import pytest

from gazmit import model, prbs, records
from gazmit.waveform import MeasureError

FLAT_HZ = np.linspace(1.5e9, 6.5e9, 51)


def blocks():
    return model.Blocks(4e9, 1.0, 0.25 + 0j, -0.25 + 0j, FLAT_HZ, np.ones(FLAT_HZ.size, dtype=complex))


def test_each_run_of_ones_is_one_burst_from_the_seed():
    symbols = records.ook_symbols([1, 1, 0, 1], chips_per_bit=50, delay_chips=12)
    seed = model.bpsk(prbs.chips(88))
    assert np.all(symbols[:12] == 0)
    assert np.array_equal(symbols[12:100], seed)  # two bits of ones carry one burst
    assert np.all(symbols[100:162] == 0)
    assert np.array_equal(symbols[162:200], seed[:38])


def test_bit_shorter_than_the_wake_up_is_silent():
    symbols = records.ook_symbols([1, 0, 1], chips_per_bit=10, delay_chips=12)
    assert not symbols.any()


def test_burst_longer_than_the_period_wraps_the_sequence():
    symbols = records.ook_symbols([1], chips_per_bit=prbs.PERIOD + 20, delay_chips=0)
    assert np.array_equal(symbols[prbs.PERIOD:], symbols[:20])


def test_continuous_record_gives_the_model_band_power():
    chips = prbs.chips(4000)
    figures, centres, per_mhz = records.summary(blocks(), model.bpsk(chips), oversample=1)
    predicted, _ = model.predict(blocks(), chips, oversample=1)
    assert figures["band_power_dbm"] == pytest.approx(predicted, abs=1e-9)
    # The 1 MHz bins of the 2 to 6 GHz span hold the chips' power, 0.25^2 / (2 * 50), times the
    # share of sinc^2 within two chip rates of the carrier.
    nu = np.linspace(-2, 2, 400001)
    share = np.trapezoid(np.sinc(nu) ** 2, nu)
    assert per_mhz.sum() == pytest.approx(0.25 ** 2 / 100 * share, rel=0.01)


def test_keyed_half_of_the_time_loses_3_db():
    chips = prbs.chips(8000)
    on, _, _ = records.summary(blocks(), model.bpsk(chips), oversample=1)
    keyed = model.bpsk(chips) * (np.arange(chips.size) // 1000 % 2)
    half, _, _ = records.summary(blocks(), keyed, oversample=1)
    assert on["band_power_dbm"] - half["band_power_dbm"] == pytest.approx(3.0, abs=0.3)


def test_missing_or_garbled_block_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        records.blocks_from_json(tmp_path)
    (tmp_path / "model_blocks.json").write_text(json.dumps({"carrier_hz": 4e9, "vco_v": 0.8}))
    with pytest.raises(MeasureError, match="garbled"):
        records.blocks_from_json(tmp_path)
