import math

import pytest

from phadc import loop


def test_count_weights_first_decision_most():
    first = [1] + [0] * 126
    last = [0] * 126 + [1]
    assert loop.count(first) == 127
    assert loop.count(last) == 1
    assert loop.count([1] * 127) == 127 * 128 // 2


def test_count_rejects_bad_decisions():
    with pytest.raises(ValueError):
        loop.count([1] * 126)
    with pytest.raises(ValueError):
        loop.count([2] + [0] * 126)


def test_mean_decision_follows_input():
    for u in (0.25, 0.5, 0.7):
        bits, peak_x1, peak_x2 = loop.run(u)
        assert abs(sum(bits) / len(bits) - u) < 2.0 / 127
        assert peak_x1 < 1.0
        assert peak_x2 < 2.1


def test_full_scale_near_the_accumulator_sum():
    slope, offset = loop.full_scale()
    assert 8100 < slope < 8150
    assert abs(offset) < 5


def test_run_rejects_nan():
    with pytest.raises(ValueError):
        loop.run(math.nan)
