import numpy as np

from gazmit import prbs, spectrum


def test_seed_is_the_state_11445_clocks_after_all_ones():
    assert prbs.advance(prbs.ALL_ONES, 11445) == prbs.SEED


def test_sequence_period_is_maximal():
    state = prbs.shift(prbs.SEED)
    period = 1
    while state != prbs.SEED:
        state = prbs.shift(state)
        period += 1
    assert period == 2 ** 15 - 1


def test_first_chips_of_the_seed():
    chips = prbs.chips(100)
    assert "".join(map(str, chips[:20])) == "10010011001011110110"
    assert chips[0] == prbs.SEED[-1]


def test_seed_spreads_the_first_100_chips():
    chips = prbs.chips(100)
    offset, power = spectrum.chip_periodogram(chips)
    assert prbs.transitions(chips) == 55
    assert prbs.longest_run(chips) == 6
    assert abs(spectrum.bandwidth_10db(offset, power) - 1.49e9) < 0.02e9
    offset, power = spectrum.chip_periodogram(prbs.chips(40))
    assert abs(spectrum.bandwidth_10db(offset, power) - 1.49e9) < 0.02e9


def test_all_ones_seed_is_almost_unspread():
    chips = prbs.chips(100, seed=prbs.ALL_ONES)
    offset, power = spectrum.chip_periodogram(chips)
    assert prbs.transitions(chips) == 16
    assert np.count_nonzero(chips) == 27
    assert spectrum.bandwidth_10db(offset, power) < 0.2e9
    assert spectrum.band_fraction(offset, power) > 0.9


def test_bandwidth_rejects_an_empty_spectrum():
    import pytest
    with pytest.raises(ValueError):
        spectrum.bandwidth_10db(np.array([]), np.array([]))
