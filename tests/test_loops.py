from pathlib import Path

import pytest

from phadc import loops

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
integrator 1 in ac21: decision 1 and state 0.4 V
pm_v2i_deg = 70.2557
pm_integrator1_deg = 109.747
pm_integrator2_deg = 73.8608
pm_dump_deg = 103.094
Total iterations = 41205
Transient iterations = 0
Circuit Equations = 5951
Circuit original non-zeroes = 39121
"""


def test_every_margin_is_read():
    assert loops.figures(LOG) == {"pm_v2i_deg": 70.2557, "pm_integrator1_deg": 109.747,
                                  "pm_integrator2_deg": 73.8608, "pm_dump_deg": 103.094}


def test_a_missing_margin_fails():
    with pytest.raises(loops.LoopsError, match="no pm_integrator2_deg"):
        loops.figures(LOG.replace("pm_integrator2_deg = 73.8608\n", ""))


@pytest.mark.parametrize("line, message", [
    ("pm_v2i_deg = nan", "pm_v2i_deg is nan"),
    ("pm_v2i_deg = 7O.1", "is not a number"),
])
def test_a_garbled_margin_fails(line, message):
    with pytest.raises(loops.LoopsError, match=message):
        loops.figures(LOG.replace("pm_v2i_deg = 70.2557", line))


def test_a_margin_printed_twice_fails():
    with pytest.raises(loops.LoopsError, match="printed twice"):
        loops.figures(LOG + "pm_dump_deg = 98.0\n")


def test_run_statistics():
    assert loops.statistics(LOG) == {"iterations": 41205, "equations": 5951}


@pytest.mark.parametrize("old, new, message", [
    ("Total iterations = 41205", "", "no Total iterations"),
    ("Circuit Equations = 5951", "", "no Circuit Equations"),
    ("Total iterations = 41205", "Total iterations = 4l205", "is not a count"),
])
def test_missing_or_garbled_statistics_fail(old, new, message):
    with pytest.raises(loops.LoopsError, match=message):
        loops.statistics(LOG.replace(old, new))


class Bench:
    header = Path("/run/header.spice")
    netlist = Path("/run/cells.spice")


def test_one_deck_runs_every_section_on_the_decoder():
    text = loops.deck(Bench())
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert text.index("logic/trim_decoder.spice") < text.index("loops/modulator.inc")
    places = [text.index(f"loops/{section}.inc") for section in loops.SECTIONS]
    assert text.index("loops/modulator.inc") < places[0] and places == sorted(places)
    assert text.index("rusage all") > places[-1]
    assert "tap_decode" not in text
    for section in loops.SECTIONS:
        assert (loops.spice_run.ROOT / "benches" / "loops" / f"{section}.inc").is_file()


def test_no_ideal_source_drives_the_ip():
    modulator = (loops.spice_run.ROOT / "benches" / "loops" / "modulator.inc").read_text()
    lines = [line.split() for line in modulator.splitlines() if line and line[0] in "vVbBeEgG"]
    driven = {words[1] for words in lines if words[0][0] in "bBeEgG"}
    driven |= {words[1] for words in lines if words[0][0] in "vV" and words[2] == "0"}
    assert driven <= {"supply", "electrode", "reference", "decision_level", "reset_level",
                      "decision_source", "decision_b_source", "reset_source", "reset_b_source"} | {
        f"{kind}_trim_{index}_level" for kind in ("gain", "offset") for index in range(7)}
    assert "xtrim_decoder" in modulator and "tap_decode" not in modulator


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loops.main() == 1
    assert "run this bench through signoff sim" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Note: Transient op started",
                                  "Warning: source stepping failed"])
def test_an_operating_point_off_gmin_stepping_fails(line):
    loops.fallbacks(LOG)
    with pytest.raises(loops.LoopsError, match="not found by gmin stepping"):
        loops.fallbacks(LOG + line + "\n")
