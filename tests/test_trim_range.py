import math
import re

import pytest

from phadc import trim_range

REFERENCE = 2e-6
SIGNAL_LOW = 1e-6


def row(gain, offset_mv, dac_sum=0.0, dac_dump=2e-6):
    """Meter currents that give a gain and an input-referred offset."""
    signal_high = REFERENCE * (gain * trim_range.SPAN_V / trim_range.REFERENCE_V) + SIGNAL_LOW
    return {"sig_low": SIGNAL_LOW, "ref_low": REFERENCE, "sig_high": signal_high, "ref_high": REFERENCE,
            "offset_high": offset_mv / 1000 / trim_range.REFERENCE_V * REFERENCE,
            "dac_sum_high": dac_sum, "dac_dump_high": dac_dump}


def offset_like(index):
    # -22 mV at index 0 in 0.35 mV steps, with one 0.9 mV step into index 38 (code -26)
    return -22 + 0.35 * index + 0.55 * (index > 37.5)


def gain_like(index):
    # 1.04 at index 0 falling 0.0006 a code, with one step of 0.0015 into index 100 (code 36)
    return 1.04 - 0.0006 * index - 0.0009 * (index > 99.5)


def parts(gain=gain_like, offset=offset_like, scales=(1.0, 1.0, 1.0, 1.0)):
    """Rows of each run of the staircase, each run's gains scaled by its own factor."""
    return [[row(scale * gain(index), offset(index)) for index in range(first, last + 1)]
            for scale, (first, last) in zip(scales, trim_range.PARTS)]


def steered():
    """Rows of the run that ends at code 0, with its two steering dwells."""
    rows = parts()[trim_range.STEERED]
    rows += [row(1.0016, 0.95, dac_sum=1e-6, dac_dump=2.04e-6)]
    rows[-2] = row(1.0016, 0.95, dac_sum=-1e-6, dac_dump=2.02e-6)
    return rows


def columns(rows, dwell=trim_range.DWELL_US * 1e-6):
    table = {"time": [number * dwell for number in range(len(rows) + 1)]}
    for name in trim_range.COLUMNS:
        table[name] = [rows[0][name]] + [entry[name] for entry in rows]
    return table


def test_ranges_steps_and_zero_have_known_answers():
    found, gain_where, offset_where = trim_range.figures(parts())
    assert found["offset_down_mv"] == pytest.approx(22.0)
    assert found["offset_up_mv"] == pytest.approx(23.0)
    assert found["offset_step_mv"] == pytest.approx(0.9)
    assert found["offset_zero_mv"] == pytest.approx(0.95)
    assert offset_where == -26
    assert found["gain_up_pct"] == pytest.approx(100 * (1.04 / 1.0016 - 1), rel=1e-9)
    assert found["gain_down_pct"] == pytest.approx(100 * (1 - 0.9629 / 1.0016), rel=1e-9)
    assert found["gain_step_pct"] == pytest.approx(100 * 0.0015 / 0.9806, rel=1e-9)
    assert gain_where == 36


@pytest.mark.parametrize("early, late", [(0.9, 0.6), (0.6, 0.9)])
def test_the_larger_step_wins_in_either_order(early, late):
    def offset(index):
        return 0.35 * index + (early - 0.35) * (index > 9.5) + (late - 0.35) * (index > 100.5)

    found, _, offset_where = trim_range.figures(parts(offset=offset))
    assert found["offset_step_mv"] == pytest.approx(max(early, late))
    assert offset_where == (10 - 64 if early > late else 101 - 64)


@pytest.mark.parametrize("scales", [(1.0, 1.0, 1.01, 1.0), (0.98, 1.0, 1.0, 1.03), (1.02, 0.99, 1.01, 0.97)])
def test_each_run_is_read_as_ratios_within_itself(scales):
    plain, _, _ = trim_range.figures(parts())
    scaled, _, _ = trim_range.figures(parts(scales=scales))
    for name in ("gain_down_pct", "gain_up_pct", "gain_step_pct"):
        assert scaled[name] == pytest.approx(plain[name], rel=1e-9)


def test_runs_must_join_at_shared_codes(monkeypatch):
    monkeypatch.setattr(trim_range, "PARTS", ((0, 31), (32, 64), (64, 96), (96, 127)))
    rows = [[row(gain_like(index), offset_like(index)) for index in range(first, last + 1)]
            for first, last in trim_range.PARTS]
    with pytest.raises(trim_range.TrimRangeError, match="shares no index"):
        trim_range.figures(rows)


def test_a_rising_gain_swaps_the_ranges():
    found, _, _ = trim_range.figures(parts(gain=lambda index: 0.96 + 0.0006 * index))
    assert found["gain_down_pct"] == pytest.approx(100 * (1 - 0.96 / (0.96 + 0.0384)), rel=1e-9)
    assert found["gain_up_pct"] == pytest.approx(100 * ((0.96 + 0.0762) / (0.96 + 0.0384) - 1), rel=1e-9)


def test_steering_compares_sum_and_dump():
    found = trim_range.steering(steered())
    assert found["steer_error_pct"] == pytest.approx(100 * (1 - 2 / 2.02))
    assert found["steer_ua"] == pytest.approx(2.02)
    assert found["dump_step_pct"] == pytest.approx(100 * (2.04 / 2.02 - 1))
    assert found["iref_ua"] == pytest.approx(2.0)


def test_samples_are_read_at_the_end_of_each_dwell():
    low = parts()[0]
    rows = trim_range.samples(columns(low), len(low))
    assert rows == low


@pytest.mark.parametrize("cut", range(4))
def test_missing_codes_fail(cut):
    rows = parts()
    rows[cut] = rows[cut][:-1]
    with pytest.raises(trim_range.TrimRangeError, match="codes from index"):
        trim_range.figures(rows)


def test_a_missing_run_fails():
    with pytest.raises(trim_range.TrimRangeError, match="3 runs of codes where 4"):
        trim_range.figures(parts()[:3])


def test_steering_without_its_two_dwells_fails():
    with pytest.raises(trim_range.TrimRangeError, match="dwells in the run that ends at code 0"):
        trim_range.steering(parts()[trim_range.STEERED])


@pytest.mark.parametrize("damage, message", [
    (lambda table: table.pop("offset_high"), "no offset_high column"),
    (lambda table: table["sig_high"].__setitem__(5, math.nan), "not a number"),
    (lambda table: table["time"].__setitem__(3, 2.5e-4), "not at the end of dwell 3"),
    (lambda table: table["ref_low"].__setitem__(7, 0.0), "not positive"),
    (lambda table: [values.pop() for values in table.values()], "rows where"),
])
def test_garbled_tables_fail(damage, message):
    low = parts()[0]
    table = columns(low)
    damage(table)
    with pytest.raises(trim_range.TrimRangeError, match=re.escape(message)):
        trim_range.samples(table, len(low))


def test_staircase_holds_each_code_for_one_dwell():
    text, dwells = trim_range.staircase(64, 127)
    assert dwells == 64
    assert "vindex index 0 pwl(0 64 100u 64 102u 65 200u 65 202u 66" in text.replace("\n+", "")
    assert re.search(r"6300u\s+(\+ )?126\s+(\+ )?6302u\s+(\+ )?127\)", text)
    assert "vdecision decision_source 0 dc 0" in text


def test_steering_returns_to_code_zero_and_raises_the_decision():
    text, dwells = trim_range.staircase(0, 64, steering=True)
    assert dwells == 66
    assert re.search(r"6400u\s+(\+ )?63\s+(\+ )?6402u\s+(\+ )?64\)", text)
    assert "vdecision decision_source 0 pwl(0 0 6500u 0 6500.005u {vdd})" in text
    text, dwells = trim_range.staircase(125, 127, steering=True)
    assert dwells == 5
    assert re.search(r"300u 127 302u 64\)", text)
    assert "vdecision decision_source 0 pwl(0 0 400u 0 400.005u {vdd})" in text


@pytest.mark.parametrize("first, last, dwell", [(65, 64, 100), (-1, 64, 100), (0, 128, 100), (0, 64, 2)])
def test_impossible_staircases_fail(first, last, dwell):
    with pytest.raises(ValueError):
        trim_range.staircase(first, last, dwell)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_range.main() == 1
    assert "run this bench through signoff sim" in capsys.readouterr().err
