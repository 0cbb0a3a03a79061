import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_staircase  # noqa: E402


def index_points(text):
    body = text[text.index("vindex"):text.index(")")].replace("\n+", " ")
    words = body.split("pwl(")[1].split()
    return [(float(time.rstrip("u")), float(value)) for time, value in zip(words[0::2], words[1::2])]


def test_each_code_holds_for_one_dwell():
    points = index_points(trim_staircase.staircase(50))
    assert points[0] == (0.0, 0.0)
    assert (50.0, 0.0) in points and (52.0, 1.0) in points
    assert (6400.0, 127.0) in points and points[-1] == (6402.0, 64.0)
    assert [time for time, _ in points] == sorted(time for time, _ in points)


def test_decision_switches_one_dwell_after_the_return():
    text = trim_staircase.staircase(50)
    assert re.search(r"vdecision decision_source 0 pwl\(0 0 6450u 0 6450\.005u \{vdd\}\)", text)


@pytest.mark.parametrize("dwell", [2, 0, -5])
def test_a_dwell_no_longer_than_the_ramp_fails(dwell, tmp_path):
    assert trim_staircase.main(["--dwell", str(dwell), str(tmp_path / "index.inc")]) == 1
    assert not (tmp_path / "index.inc").exists()


def test_committed_staircase_is_the_generated_one():
    committed = (ROOT / "benches/trim_range/index.inc").read_text()
    dwell = float(re.search(r"--dwell (\S+);", committed).group(1))
    assert committed == trim_staircase.staircase(dwell)
