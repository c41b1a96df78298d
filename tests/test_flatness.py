import numpy as np
import pytest

from measure.flatness import flat_range
from measure.waveform import MeasureError

LEVELS = [-12, -9, -6, -3, 0, 3, 6]


def test_flat_sweep_is_open_at_both_ends():
    gains = [9.6, 9.65, 9.7, 9.7, 9.7, 9.72, 9.75]
    assert flat_range(LEVELS, gains, 0, 0.5) == (-12, 6, True, True)


def test_edges_are_interpolated_on_either_side():
    # 1 dB lower at -12 and 0.3 dB lower at -9 puts the low edge 0.2/0.7 of the way to -12
    gains = [8.7, 9.4, 9.7, 9.7, 9.7, 9.9, 10.5]
    low, high, low_open, high_open = flat_range(LEVELS, gains, 0, 0.5)
    assert low == pytest.approx(-9 - 3 * 0.2 / 0.7)
    assert high == pytest.approx(3 + 3 * 0.3 / 0.6)
    assert not low_open and not high_open


def test_rise_counts_as_much_as_a_fall():
    gains = [10.7, 9.7, 9.7, 9.7, 9.7, 9.7, 9.7]
    low, _, low_open, _ = flat_range(LEVELS, gains, 0, 0.5)
    assert low == pytest.approx(-9 - 3 * 0.5)
    assert not low_open


def test_range_stops_at_the_first_excursion():
    gains = [9.7, 9.7, 8.0, 9.7, 9.7, 9.7, 9.7]
    low, _, low_open, _ = flat_range(LEVELS, gains, 0, 0.5)
    assert -6 < low < -3 and not low_open


@pytest.mark.parametrize("levels, gains, reference", [
    (LEVELS, [9.7] * 6, 0),
    (LEVELS, [9.7] * 7, 1),
    (LEVELS[::-1], [9.7] * 7, 0),
    (LEVELS, [9.7] * 6 + [np.nan], 0),
])
def test_bad_sweeps_are_refused(levels, gains, reference):
    with pytest.raises(MeasureError):
        flat_range(levels, gains, reference, 0.5)
