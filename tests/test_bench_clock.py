import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_clock  # noqa: E402


def corners(text):
    body = text[text.index("vclock"):text.index(")")].replace("\n+", " ")
    words = body.split("pwl(")[1].split()
    return [(float(time.rstrip("u")), value) for time, value in zip(words[0::2], words[1::2])]


def test_every_edge_has_both_corners():
    points = corners(bench_clock.clock(10, 0.5, 40))
    assert points == [
        (0.0, "0"), (5.0, "0"), (5.0005, "{vdd}"), (10.0, "{vdd}"), (10.0005, "0"),
        (15.0, "0"), (15.0005, "{vdd}"), (20.0, "{vdd}"), (20.0005, "0"),
        (25.0, "0"), (25.0005, "{vdd}"), (30.0, "{vdd}"), (30.0005, "0"),
        (35.0, "0"), (35.0005, "{vdd}"),
    ]


def test_late_corners_are_exact():
    text = bench_clock.clock(10, 0.5, 2600)
    points = corners(text)
    assert (1095.0, "0") in points and (1095.0005, "{vdd}") in points
    assert re.search(r"2595u 0 2595\.0005u \{vdd\}\)", text)
    times = [time for time, _ in points]
    assert times == sorted(times) and len(times) == len(set(times))


@pytest.mark.parametrize("arguments", [
    ["--period", "10", "--edge", "5000", "--end", "100"],
    ["--period", "10", "--edge", "0", "--end", "100"],
    ["--period", "-10", "--edge", "0.5", "--end", "100"],
    ["--period", "10", "--edge", "0.5", "--end", "5"],
])
def test_a_clock_that_cannot_be_drawn_fails(arguments, tmp_path):
    assert bench_clock.main(arguments + [str(tmp_path / "clock.inc")]) == 1
    assert not (tmp_path / "clock.inc").exists()


def test_committed_clock_is_the_generated_one():
    committed = (ROOT / "benches/clock.inc").read_text()
    found = re.search(r"--period (\S+) --edge (\S+) --end (\S+);", committed)
    period, edge, end = (float(value) for value in found.groups())
    assert committed == bench_clock.clock(period, edge, end)


def test_clock_outlasts_the_two_conversion_run():
    committed = (ROOT / "benches/clock.inc").read_text()
    assert corners(committed)[-1][0] >= 2588
