import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_to_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load():
    return json.loads((CASES / "logic_small.json").read_text()), logic_to_spice.kit_ports((CASES / "cells_small.spice").read_text())


def test_kit_port_order_and_supplies():
    netlist, ports = load()
    text = logic_to_spice.convert(netlist, ports, "pair")
    lines = text.splitlines()
    assert lines[0] == ".subckt pair a y_0 y_1 vdd vss"
    assert "xfirst a vss vss vdd vdd n_middle sky130_fd_sc_hd__inv_1" in lines
    assert "xsecond n_middle vss vss vdd vdd y_0 sky130_fd_sc_hd__inv_1" in lines
    assert "xthird a n_middle vss vss vdd vdd y_1 sky130_fd_sc_hd__nand2_1" in lines
    assert lines[-1] == ".ends pair"


def test_constant_port_bit_fails():
    netlist, ports = load()
    netlist["modules"]["pair"]["ports"]["y"]["bits"] = [3, "0"]
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.convert(netlist, ports, "pair")


def test_unknown_cell_fails():
    netlist, ports = load()
    netlist["modules"]["pair"]["cells"]["first"]["type"] = "sky130_fd_sc_hd__xor3_4"
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.convert(netlist, ports, "pair")


def test_unconnected_input_fails():
    netlist, ports = load()
    del netlist["modules"]["pair"]["cells"]["third"]["connections"]["B"]
    with pytest.raises(logic_to_spice.NetlistError):
        logic_to_spice.convert(netlist, ports, "pair")


def test_missing_and_garbled_files_fail(tmp_path):
    script = ROOT / "scripts" / "logic_to_spice.py"
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    for netlist in (tmp_path / "absent.json", garbled):
        result = subprocess.run([sys.executable, str(script), str(netlist), str(CASES / "cells_small.spice"),
                                 str(tmp_path / "out.spice"), "--top", "pair"], capture_output=True, text=True)
        assert result.returncode == 1
        assert not (tmp_path / "out.spice").exists()


def test_port_order_as_asked():
    netlist, ports = load()
    text = logic_to_spice.convert(netlist, ports, "pair", ["y", "a"])
    assert text.splitlines()[0] == ".subckt pair y_0 y_1 a vdd vss"


def test_port_order_that_misses_a_port_fails():
    netlist, ports = load()
    for order in (["a"], ["a", "y", "z"], ["a", "a"]):
        with pytest.raises(logic_to_spice.NetlistError):
            logic_to_spice.convert(netlist, ports, "pair", order)
