from pathlib import Path

import pytest

from phadc import loops

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
integrator 1 in ac3: decision 1 and state 0.4 V
margin: worst of 6 runs in ac5
pm_integrator1_deg = 109.747
pm_integrator2_deg = 73.8608
"""


def test_each_section_reads_its_own_margins():
    assert loops.figures("integrators", LOG) == {"pm_integrator1_deg": 109.747, "pm_integrator2_deg": 73.8608}


def test_a_missing_margin_fails():
    with pytest.raises(loops.LoopsError, match="no pm_integrator2_deg"):
        loops.figures("integrators", LOG.replace("pm_integrator2_deg = 73.8608\n", ""))


@pytest.mark.parametrize("line, message", [
    ("pm_v2i_deg = nan", "pm_v2i_deg is nan"),
    ("pm_v2i_deg = 7O.1", "is not a number"),
])
def test_a_garbled_margin_fails(line, message):
    with pytest.raises(loops.LoopsError, match=message):
        loops.figures("v2i", line + "\n")


def test_a_margin_printed_twice_fails():
    with pytest.raises(loops.LoopsError, match="printed twice"):
        loops.figures("dump", "pm_dump_deg = 103.1\npm_dump_deg = 98.0\n")


def test_each_deck_opens_one_section_on_the_modulator():
    class Bench:
        header = Path("/run/header.spice")
        netlist = Path("/run/cells.spice")

    text = loops.deck(Bench(), "dump")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert text.index("loops/modulator.inc") < text.index("loops/dump.inc")
    assert "v2i.inc" not in text and "integrators.inc" not in text
    for section in loops.SECTIONS:
        assert (loops.spice_run.ROOT / "benches" / "loops" / f"{section}.inc").is_file()


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loops.main() == 1
    assert "run this bench through signoff sim" in capsys.readouterr().err
