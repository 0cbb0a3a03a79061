import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "logic" / "trim_decoder.v"
BENCH = ROOT / "tests" / "cases" / "trim_decoder_tb.sv"


def cell_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.is_file()]
    assert not missing, f"kit cell models missing: {', '.join(missing)}"
    return models


def run_bench(netlist, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    assert netlist.is_file(), f"{netlist} is missing: run make logic first"
    binary = folder / "trim_decoder_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary),
                    str(BENCH), str(netlist), *map(str, cell_models())], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, f"the bench printed no single failure count:\n{result.stdout}"
    return int(found[0]), result.stdout


def test_synthesized_decoder_decodes_every_code(tmp_path):
    failures, log = run_bench(NETLIST, tmp_path)
    assert failures == 0, log


def test_bench_catches_a_swapped_select(tmp_path):
    text = NETLIST.read_text() if NETLIST.is_file() else pytest.fail(f"{NETLIST} is missing")
    swapped = text.replace(".Y(sel_lo[0])", ".Y(held_a)").replace(".Y(sel_lo[1])", ".Y(sel_lo[0])")
    swapped = swapped.replace(".Y(held_a)", ".Y(sel_lo[1])")
    assert swapped != text, "the netlist names no sel_lo[0] or sel_lo[1] output"
    faulty = tmp_path / "trim_decoder_swapped.v"
    faulty.write_text(swapped)
    failures, _ = run_bench(faulty, tmp_path)
    assert failures >= 2
