import math

import pytest

from phadc import decode


def test_round_trip_at_both_ends():
    for v_in in (0.65, 0.9, 1.15):
        assert decode.voltage(decode.ideal_code(v_in)) == pytest.approx(v_in, abs=1e-9)


def test_code_rises_with_input():
    assert decode.ideal_code(1.0) > decode.ideal_code(0.8)


def test_lsb_is_a_seventh_of_a_millivolt():
    assert decode.lsb_mv() == pytest.approx(0.1403, abs=0.001)


def test_tap_ratio_sign_and_range():
    assert decode.tap_ratio(-64) == pytest.approx(0.9616)
    assert decode.tap_ratio(63) == pytest.approx(1.0378)
    with pytest.raises(ValueError):
        decode.tap_ratio(64)


def test_nan_code_fails():
    with pytest.raises(ValueError):
        decode.voltage(math.nan)
