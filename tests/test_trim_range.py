import math
import re
from types import SimpleNamespace

import pytest

from phadc import spice_run, trim_range

REFERENCE = 2e-6
SIGNAL = 1.9e-6
IDEAL_WEIGHTS = (0.35, 0.7, 1.4, 2.8, 5.6, 11.2, -22.75)


def string_taps(segments=None):
    """Tap voltages of a string with 0.0006 V segments, 1 V at tap 64, and some segments changed."""
    segments = segments or {}
    taps, voltage = [], 1.0 - 0.0006 * 64
    for index in range(trim_range.TAPS):
        if index:
            voltage += segments.get(index, 0.0006)
        taps.append(voltage)
    return taps


def offset_level(weights, code):
    return sum(weight for bit, weight in zip(spice_run.code_bits(code), weights) if bit)


def points_of(taps, weights=IDEAL_WEIGHTS, zero_mv=0.0, moved=None):
    """Meter currents at every converted code, from the taps, the bit weights and an offset at code 0."""
    moved = moved or {}
    points = {}
    for code in (0,) + trim_range.WEIGHT_CODES + trim_range.CHECKED_CODES:
        level = zero_mv + offset_level(weights, code) + moved.get(code, 0.0)
        points[code] = {"offset": level / 1000 / trim_range.REFERENCE_V * REFERENCE, "reference": REFERENCE,
                        "signal": SIGNAL * taps[64] / taps[code + 64], "hold": 8e-4, "input": 1.15}
    return points


def low_points_of(taps, leak=0.0):
    """Meter currents at the ends converted at 0.65 V, with a leak that the slope cancels."""
    scale = trim_range.LOW_V / trim_range.HIGH_V
    return {code: {"offset": 0.0, "reference": REFERENCE, "hold": 8e-4, "input": 0.65,
                   "signal": scale * SIGNAL * taps[64] / taps[code + 64] + leak}
            for code in trim_range.END_CODES}


PAIRS = {"low": (1.3e-6, -1.9e-6), "high": (-0.6e-6, -1.9e-6)}


def results_text(taps, points, low_points, pairs=PAIRS):
    lines = [f"tap_{index} = {value:.12e}" for index, value in enumerate(taps)]
    for input_name, table in (("high", points), ("low", low_points)):
        for code, point in table.items():
            lines += [f"{trim_range.vector_prefix(code, input_name)}_{column} = {point[column]:.12e}"
                      for column in trim_range.POINT_COLUMNS]
    for level, (into_sum, into_dump) in pairs.items():
        lines += [f"steering_{level}_sum = {into_sum:.12e}", f"steering_{level}_dump = {into_dump:.12e}"]
    return "\n".join(lines) + "\n"


def test_gain_figures_have_known_answers():
    taps = string_taps({100: 0.0015})
    found, detail = trim_range.figures(taps, points_of(taps), low_points_of(taps), PAIRS)
    assert found["gain_up_pct"] == pytest.approx(100 * (1 / 0.9616 - 1), rel=1e-9)
    assert found["gain_down_pct"] == pytest.approx(100 * (1 - 1 / 1.0387), rel=1e-9)
    assert found["gain_step_pct"] == pytest.approx(100 * 0.0015 / 1.0225, rel=1e-9)
    assert detail["gain_where"] == 36
    levels = trim_range.gain_levels(taps)
    assert levels[0] == 0
    assert levels[-64] > 0 > levels[63]


def test_the_gain_ranges_follow_the_slope_of_the_converted_ends():
    taps = string_taps()
    points, low_points = points_of(taps), low_points_of(taps, leak=3e-9)
    for point in points.values():
        point["signal"] += 3e-9
    points[63]["signal"] *= 0.9999
    low_points[63]["signal"] *= 0.9999
    found, _ = trim_range.figures(taps, points, low_points, PAIRS)
    assert found["gain_down_pct"] == pytest.approx(100 * (1 - 0.9999 / 1.0378), rel=1e-6)
    assert found["gain_up_pct"] == pytest.approx(100 * (1 / 0.9616 - 1), rel=1e-6)


def test_a_rising_gain_takes_its_down_range_from_code_minus_64():
    taps = string_taps()
    points, low_points = points_of(taps), low_points_of(taps)
    for table in (points, low_points):
        table[-64]["signal"], table[63]["signal"] = table[63]["signal"], table[-64]["signal"]
    assert trim_range.gain_ranges(points, low_points) == pytest.approx(
        (100 * (1 - 1 / 1.0378), 100 * (1 / 0.9616 - 1)), rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.0012, 0.0018), (0.0018, 0.0012)])
def test_the_larger_gain_step_wins_in_either_order(low, high):
    taps = string_taps({14: low, 100: high})
    step, where = trim_range.gain_steps(taps)
    if low > high:
        assert where == 14 - 64
        assert step == pytest.approx(100 * low / taps[14], rel=1e-9)
    else:
        assert where == 100 - 64
        assert step == pytest.approx(100 * high / taps[100], rel=1e-9)


def test_offset_figures_have_known_answers_from_code_zero():
    levels = {code: 0.1 + offset_level(IDEAL_WEIGHTS, code)
              for code in (0,) + trim_range.WEIGHT_CODES + trim_range.CHECKED_CODES}
    found, where, worst, weights = trim_range.offset_figures(levels)
    assert found["offset_down_mv"] == pytest.approx(22.75)
    assert found["offset_up_mv"] == pytest.approx(22.05)
    assert found["offset_step_mv"] == pytest.approx(0.7)
    assert found["offset_zero_mv"] == pytest.approx(0.1)
    assert where == 0
    assert worst < 1e-12
    assert weights == pytest.approx(IDEAL_WEIGHTS)


def test_a_falling_offset_swaps_the_ranges():
    weights = [-weight for weight in IDEAL_WEIGHTS]
    levels = {code: offset_level(weights, code)
              for code in (0,) + trim_range.WEIGHT_CODES + trim_range.CHECKED_CODES}
    found, _, _, _ = trim_range.offset_figures(levels)
    assert found["offset_down_mv"] == pytest.approx(22.05)
    assert found["offset_up_mv"] == pytest.approx(22.75)


@pytest.mark.parametrize("bit_5, bit_6, step, places", [
    (11.7, -23.15, 0.85, (-32, 32)),
    (11.55, -23.4, 1.0, (0,)),
])
def test_the_larger_offset_carry_wins_in_either_order(bit_5, bit_6, step, places):
    weights = IDEAL_WEIGHTS[:5] + (bit_5, bit_6)
    levels = {code: offset_level(weights, code)
              for code in (0,) + trim_range.WEIGHT_CODES + trim_range.CHECKED_CODES}
    found, where, _, _ = trim_range.offset_figures(levels)
    assert found["offset_step_mv"] == pytest.approx(step)
    assert where in places


@pytest.mark.parametrize("code", trim_range.CHECKED_CODES)
def test_a_converted_code_off_its_bit_weights_fails(code):
    taps = string_taps()
    points = points_of(taps, moved={code: 1.5 * trim_range.CARRY_LIMIT_MV})
    with pytest.raises(trim_range.TrimRangeError, match=f"offset code {code} converts"):
        trim_range.figures(taps, points, low_points_of(taps), PAIRS)


def test_a_converted_code_within_the_bound_passes():
    taps = string_taps()
    points = points_of(taps, zero_mv=-0.05, moved={-1: 0.5 * trim_range.CARRY_LIMIT_MV})
    found, detail = trim_range.figures(taps, points, low_points_of(taps), PAIRS)
    assert detail["offset_miss"] == pytest.approx(0.5 * trim_range.CARRY_LIMIT_MV, rel=1e-6)
    assert found["offset_step_mv"] == pytest.approx(0.7)
    assert found["offset_down_mv"] == pytest.approx(22.75)
    assert found["offset_up_mv"] == pytest.approx(22.05)
    assert found["offset_zero_mv"] == pytest.approx(-0.05)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_the_worst_carry_miss_is_reported_in_either_order(first, second):
    taps = string_taps()
    share = trim_range.CARRY_LIMIT_MV / 4
    moved = {-33: first * share, 31: second * share}
    _, detail = trim_range.figures(taps, points_of(taps, moved=moved), low_points_of(taps), PAIRS)
    assert detail["offset_miss"] == pytest.approx(2 * share, rel=1e-6)


def test_a_gain_code_off_its_tap_ratio_fails():
    taps = string_taps()
    points = points_of(taps)
    points[63]["signal"] *= 1 + 1.5 * trim_range.GAIN_LIMIT_PCT / 100
    with pytest.raises(trim_range.TrimRangeError, match="gain code 63 converts"):
        trim_range.figures(taps, points, low_points_of(taps), PAIRS)


def test_steering_compares_sum_and_dump():
    found = trim_range.steering({"low": (1.3e-6, -2.02e-6), "high": (-0.7e-6, -2.04e-6)}, 2e-6)
    assert found["steer_error_pct"] == pytest.approx(100 * (1 - 2 / 2.02))
    assert found["steer_ua"] == pytest.approx(2.02)
    assert found["dump_step_pct"] == pytest.approx(100 * (2.04 / 2.02 - 1))
    assert found["iref_ua"] == pytest.approx(2.0)


def test_results_are_read_back():
    taps = string_taps()
    points = points_of(taps)
    text = "Note: noise\n" + results_text(taps, points, low_points_of(taps))
    read_taps, read_points, low_points, pairs = trim_range.read_results(text)
    assert read_taps == pytest.approx(taps, rel=1e-11)
    assert read_points[-64]["offset"] == pytest.approx(points[-64]["offset"], rel=1e-11)
    assert low_points[63]["signal"] == pytest.approx(low_points_of(taps)[63]["signal"], rel=1e-11)
    assert pairs == PAIRS


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("tap_17 =", "tap_x ="), "printed no tap_17"),
    (lambda text: re.sub(r"high_m33_offset = \S+", "high_m33_offset = 1.2.3e-9", text), "garbled"),
    (lambda text: re.sub(r"high_p63_signal = \S+", "high_p63_signal = nan", text), "not a number"),
    (lambda text: re.sub(r"low_m64_reference = \S+\n", "", text), "printed no low_m64_reference"),
    (lambda text: text + "tap_3 = 1.0\n", "tap_3 is printed twice"),
    (lambda text: re.sub(r"steering_high_dump = \S+\n", "", text), "printed no steering_high_dump"),
    (lambda text: "", "printed no tap_0"),
])
def test_garbled_results_fail(damage, message):
    taps = string_taps()
    with pytest.raises(trim_range.TrimRangeError, match=re.escape(message)):
        trim_range.read_results(damage(results_text(taps, points_of(taps), low_points_of(taps))))


@pytest.mark.parametrize("change, message", [
    (lambda taps: taps.__setitem__(40, taps[39]), "tap 40 sits no higher than tap 39"),
    (lambda taps: taps.__setitem__(0, -0.1), "tap 0 sits at"),
    (lambda taps: taps.__setitem__(90, math.nan), "tap 90 sits at"),
    (lambda taps: taps.pop(), "127 tap voltages"),
])
def test_bad_taps_fail(change, message):
    taps = string_taps()
    change(taps)
    with pytest.raises(trim_range.TrimRangeError, match=re.escape(message)):
        trim_range.gain_levels(taps)


@pytest.mark.parametrize("column, value, message", [
    ("reference", 0.0, "reference current"),
    ("signal", -1e-9, "signal current"),
    ("hold", 0.06, "sum sits 60.0 mV from vcm"),
    ("input", 0.65, "the input sits at 0.6500 V at code -32, not 1.15 V"),
])
def test_bad_points_fail(column, value, message):
    taps = string_taps()
    points = points_of(taps)
    points[-32][column] = value
    with pytest.raises(trim_range.TrimRangeError, match=re.escape(message)):
        trim_range.figures(taps, points, low_points_of(taps), PAIRS)


def test_a_missing_weight_code_fails():
    levels = {code: offset_level(IDEAL_WEIGHTS, code) for code in (0, -64, 63, 1, 2, 4, 8, 32)}
    with pytest.raises(trim_range.TrimRangeError, match="no offset at code 16"):
        trim_range.offset_figures(levels)


def test_the_deck_drives_the_decoder_pins_through_1_kohm(tmp_path):
    bench = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=1.8)
    text = trim_range.deck(bench)
    converter = (spice_run.ROOT / "benches" / "trim_range" / "converter.inc").read_text()
    elements = [line for line in (text + converter).splitlines() if line and line[0] not in "*+."]
    assert not [line for line in elements if line.lower().startswith("b")]
    assert "rgain_trim_6 gain_trim_6_level gain_trim_6 1k" in text
    assert "roffset_trim_0 offset_trim_0_level offset_trim_0 1k" in text
    assert "trim_decoder\n" in text
    assert text.count("\nop\n") == (1 + len(trim_range.WEIGHT_CODES) + len(trim_range.CHECKED_CODES)
                                    + len(trim_range.END_CODES) + 1)
    assert "alter vinput dc = 0.65" in text
    assert "alter voffset_trim_6_level dc = 1.8" in text
    assert 'let tap_127 = "xmodulator.xfront_end.xstrings.t[127]"' in text
    for pin in ("decision", "decision_b", "reset", "reset_b", "hold", "hold_b"):
        assert re.search(rf"^r{pin} \S+_level {pin} 1k$", converter, re.MULTILINE)
    assert "rusage all" in text


def test_usage_reads_inventory_and_rusage():
    log = ("Circuit Inventory\n\nBSIM4v5: 1021\nCapacitor: 4569\nResistor: 742\nVsource: 26\n\n"
           "Total elapsed time (seconds) = 64.365 \nTotal iterations = 24848\n"
           "Total analysis time (seconds) = 60.1696\n")
    assert trim_range.usage(log) == {"devices": 6358, "iterations": 24848, "seconds": 60.1696}


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_range.main() == 1
    assert "run this bench through signoff sim" in capsys.readouterr().err
