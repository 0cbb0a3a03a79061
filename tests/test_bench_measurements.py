import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

# Same simulator settings as the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_deck(name, folder):
    """Run a known-answer deck on ngspice and return its output and printed figures."""
    deck = CASES / name
    assert deck.is_file(), f"{deck} is missing"
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"running ngspice on {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=120, check=False)
    assert result.returncode == 0, f"ngspice exited with {result.returncode} on {deck.name}"
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result.stdout + result.stderr, figures


def clean(output):
    """Fail on any simulator error in a deck that should run cleanly."""
    bad = [line for line in output.splitlines() if re.search(r"error|not available", line, re.IGNORECASE)]
    assert not bad, bad[0]


def margin_line(output, name):
    """Margin and crossover of a loop from the margin fragment's log line."""
    match = re.search(rf"^{name} in \w+: margin (\S+) deg at (\S+) Hz", output, re.MULTILINE)
    assert match, f"no margin line for {name}"
    return float(match.group(1)), float(match.group(2))


def test_tian_probes_give_the_two_pole_margins(tmp_path):
    output, figures = run_deck("tian_two_pole.sp", tmp_path)
    clean(output)

    # Loop a, 500 over poles at 100 Hz and 50 kHz, is the worse in either order
    assert figures["pm_ab_deg"] == [pytest.approx(51.97, abs=0.3)]
    assert figures["pm_ba_deg"] == [pytest.approx(51.97, abs=0.3)]
    assert figures["pm_b_deg"] == [pytest.approx(65.78, abs=0.3)]
    margin, crossover = margin_line(output, "a")
    assert crossover == pytest.approx(39.31e3, rel=0.01)
    margin, crossover = margin_line(output, "b")
    assert crossover == pytest.approx(22.75e3, rel=0.01)


def test_tian_refuses_loops_it_cannot_measure(tmp_path):
    output, figures = run_deck("tian_failing.sp", tmp_path)

    # No crossover, positive feedback and missing probes all read zero degrees
    assert figures["pm_low_deg"] == [0]
    assert figures["pm_positive_deg"] == [0]
    assert figures["pm_absent_deg"] == [0]
    for name in ("low", "positive", "absent"):
        assert re.search(rf"^{name} in \w+: no valid crossover", output, re.MULTILINE)
    assert "vector ac1.tian_return_absent is not available" in output


def test_follower_drive_gives_the_two_pole_margins(tmp_path):
    output, figures = run_deck("follower_two_pole.sp", tmp_path)

    # Follower a, 1000 over the same poles, is the worse in either order
    assert figures["pm_ab_deg"] == [pytest.approx(38.76, abs=0.3)]
    assert figures["pm_ba_deg"] == [pytest.approx(38.76, abs=0.3)]
    assert figures["pm_b_deg"] == [pytest.approx(65.78, abs=0.3)]
    margin, crossover = margin_line(output, "a")
    assert crossover == pytest.approx(62.48e3, rel=0.01)

    # A follower of gain 0.5 has no crossover
    assert figures["pm_low_deg"] == [0]
    assert re.search(r"^low in \w+: no valid crossover", output, re.MULTILINE)


def test_endpoint_fit_reads_each_bow(tmp_path):
    output, figures = run_deck("endpoint_fit_bow.sp", tmp_path)

    # Bows of 0.1 mV, 0.3 mV and 0.2 mV below or above the endpoint line
    assert figures["inl_small_mv"][:2] == [pytest.approx(0.1, rel=1e-3)] * 2
    assert figures["inl_large_mv"] == [pytest.approx(0.3, rel=1e-3)] * 2
    assert figures["inl_negative_mv"] == [pytest.approx(0.2, rel=1e-3)] * 2

    # The largest is the worst in either order, and a falling or missing source leaves no worst
    assert figures["inl_mv"] == [pytest.approx(0.3, rel=1e-3)] * 2
    assert "falling cannot be fitted" in output
    assert "absent cannot be fitted" in output
    assert "vector fit_current_absent is not available" in output
    assert "inl_falling_mv" not in figures


def test_settling_times_exponential_currents(tmp_path):
    output, figures = run_deck("settling_exponential.sp", tmp_path)

    # 10 us ln 50 after a start 4 us ahead of the 90% point, and 5 us ln 25 after it
    assert figures["settle_us_slow"] == [pytest.approx(16.09, abs=0.1)] * 2
    assert figures["settle_us_fast"][:2] == [pytest.approx(35.12, abs=0.1)] * 2
    assert figures["settle_us"][:2] == [pytest.approx(35.12, abs=0.1)] * 2

    # Ringing, a missing ramp and a steady current off nominal read the whole 150 us window
    assert figures["settle_us_ringing"] == [150]
    assert figures["settle_us_absent"] == [150]
    assert figures["settle_us_fast"][2] == 150
    assert figures["settle_us"][2:] == [150, 150, 150]
    assert "vector settle_current_absent is not available" in output

    # Timed from the end of the supply ramp into a 0.1% band, under a figure name of its own
    assert figures["output_settle_us_fast"] == [pytest.approx(64.08, abs=0.1)]
    assert figures["output_settle_us"] == [pytest.approx(64.08, abs=0.1)]


def test_drift_of_known_temperature_coefficients(tmp_path):
    output, figures = run_deck("drift_known.sp", tmp_path)

    # tc1 of 1e-4 and -4e-4 give (1 - 27 tc1)/(1 + 43 tc1) - 1, the larger in either order
    assert figures["change_pct"] == [pytest.approx(2.8490, abs=2e-4), pytest.approx(2.8490, abs=2e-4)]
    assert "slow gain at 0 C 1.00271 at 70 C 0.995718 change 0.697" in output

    # A converter without currents, or a sweep at one temperature, gives no figure
    assert "no change_pct because 1 of 2 converters were computed" in output
    assert "no change_pct because 0 of 1 converters were computed" in output


def test_unit_ratios_of_known_currents(tmp_path):
    output, figures = run_deck("unit_ratio_known.sp", tmp_path)

    # Fixed 0.5% low and steered 1% high, then the errors moved to the other group
    assert figures["ratio_error_pct"] == [pytest.approx(1.0, abs=1e-4), pytest.approx(2.0, abs=1e-4)]
    assert "a group does not sink current" in output
    assert "did not give one current for each group" in output


def test_tap_ratios_of_known_voltages(tmp_path):
    output, figures = run_deck("tap_ratio_known.sp", tmp_path)

    # Taps 0.2% high at index 0 and 0.5% low at index 127, the larger in either order
    assert figures["ratio_error_pct"] == [pytest.approx(0.5, abs=1e-4), pytest.approx(0.5, abs=1e-4)]
    assert "index 0 ratio 0.835 nominal 0.833333 error 0.2 %" in output
    assert "no ratio_error_pct because a tap could not be computed" in output


def test_copy_ratios_of_known_currents(tmp_path):
    output, figures = run_deck("copy_ratio_known.sp", tmp_path)

    # 1 nA over the string current, worst at 0.65 V whichever way the inputs are swept
    assert figures["copy_error_pct"] == [pytest.approx(0.092308, abs=1e-5), pytest.approx(0.092308, abs=1e-5)]
    assert "off the expected one by more than the bounds" in output
    assert "did not give 4 points of every current" in output
