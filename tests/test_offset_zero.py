import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def scenarios():
    """Figures printed under each scenario of the known-answer deck."""
    print("offset zero: running tests/cases/offset_zero_drift.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", "offset_zero_drift.sp"], cwd=CASES, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found, current = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("scenario "):
            current = line.split()[1]
            found[current] = {"notes": []}
        elif current is not None:
            match = FIGURE.match(line.strip())
            if match:
                found[current][match.group(1)] = float(match.group(2))
            elif line.startswith("offset zero:"):
                found[current]["notes"].append(line)
    return found


def test_every_scenario_ran(scenarios):
    assert list(scenarios) == ["supply", "temperature", "swapped", "lost", "short", "garbled", "missing"]


def test_supply_move_is_the_worst(scenarios):
    figures = scenarios["supply"]
    assert figures["step_mv"] == pytest.approx(0.348, rel=1e-5)
    assert figures["supply_steps"] == pytest.approx(0.18 / 0.348, rel=1e-5)
    assert figures["temp_steps"] == pytest.approx(0.03 / 0.348, rel=1e-5)
    assert figures["drift_steps"] == pytest.approx(0.18 / 0.348, rel=1e-5)
    assert figures["cascode_margin_mv"] == pytest.approx(250)


def test_temperature_move_is_the_worst(scenarios):
    figures = scenarios["temperature"]
    assert figures["supply_steps"] == pytest.approx(0.006 / 0.348, rel=1e-5)
    assert figures["temp_steps"] == pytest.approx(0.16 / 0.348, rel=1e-5)
    assert figures["drift_steps"] == pytest.approx(0.16 / 0.348, rel=1e-5)
    assert figures["cascode_margin_mv"] == pytest.approx(120)


@pytest.mark.parametrize("name", ["swapped", "lost", "short", "garbled", "missing"])
def test_bad_input_prints_no_drift(scenarios, name):
    assert "drift_steps" not in scenarios[name]
    assert any("no drift_steps" in note for note in scenarios[name]["notes"])
