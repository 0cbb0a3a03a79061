import numpy as np
import pytest

from phadc import strings_metal

CASES = strings_metal.ROOT / "tests" / "cases"
NETLIST = CASES / "strings_metal_small.spice"
HEADS = CASES / "strings_metal_heads.spice"
MODELS = CASES / "strings_metal_models.spice"
TAPS = [0, 1, 2]


def expected():
    """Ratio errors and foot rise of the small network, worked by hand from its wires."""
    # Heads taken out: 1p41 3 (its probe's 3.5 capped by the foot joint of 6) and 4, 5p73 1.6 and 1.2
    # Metal after the heads, each segment's wires less its two heads: t[0] 0, t[1] 0.7, t[2] 0.7,
    # and the reference 0.8
    signal_metal = {0: 10000.0, 1: 10500.7, 2: 11001.4}
    signal_bodies = {0: 10000.0, 1: 10500.0, 2: 11000.0}
    reference_metal, reference_bodies = 10500.8, 10500.0
    foot = 1.0
    errors, rises = {}, []
    for tap in TAPS:
        # Each converter holds its sense point at its input, with the foot wire shared
        matrix = np.array([[signal_metal[tap] + foot, foot], [foot, reference_metal + foot]])
        signal, reference = np.linalg.solve(matrix, [strings_metal.INPUT_V, strings_metal.REFERENCE_V])
        ideal = (strings_metal.INPUT_V / signal_bodies[tap]) / (strings_metal.REFERENCE_V / reference_bodies)
        errors[tap] = 100 * (signal / reference / ideal - 1)
        rises.append(foot * (signal + reference))
    return errors, max(rises)


def test_parse_reads_the_small_network():
    print("parsing the small network", flush=True)
    netlist = strings_metal.parse(NETLIST)
    assert netlist["ports"][:7] == ["vdd", "vss_body", "vss_foot", "sig_top", "sig_sense", "ref_top",
                                    "ref_sense"]
    assert netlist["ports"][-1] == "sel"
    assert len(netlist["resistors"]) == 8
    assert len(netlist["transistors"]) == 3
    assert len(netlist["wires"]) == 21

    wires, resistors, sense = strings_metal.string_parts(netlist, TAPS)
    assert len(resistors) == 7, "the dummy on vss_body must be left out"
    assert sense == {0: "t[0]__a_3t2", 1: "t[1]__a_4t2", 2: "t[2]__a_5t2"}

    probe = strings_metal.probe_heads(HEADS)
    assert probe[("sky130_fd_pr__res_high_po_1p41", 0)] == pytest.approx(3.5)
    heads, table = strings_metal.head_ohms(probe, wires, resistors)
    assert heads[("sky130_fd_pr__res_high_po_1p41", 0)] == pytest.approx(3.0)
    assert heads[("sky130_fd_pr__res_high_po_1p41", 1)] == pytest.approx(4.0)
    assert heads[("sky130_fd_pr__res_high_po_5p73", 0)] == pytest.approx(1.6)
    assert heads[("sky130_fd_pr__res_high_po_5p73", 1)] == pytest.approx(1.2)
    caps = {(model, end): (cap, count) for model, end, _, cap, count, _ in table}
    assert caps[("sky130_fd_pr__res_high_po_5p73", 1)] == (pytest.approx(1.5), 2)
    assert caps[("sky130_fd_pr__res_high_po_5p73", 0)] == (pytest.approx(2.0), 1)


def test_resistance_of_a_bridge():
    print("solving a wire bridge", flush=True)
    wires = [("a", "b", 1.0), ("b", "c", 1.0), ("a", "d", 1.0), ("d", "c", 1.0), ("b", "d", 5.0)]
    assert strings_metal.resistance(wires, "a", "c") == pytest.approx(1.0)


def test_small_network_gives_its_known_errors(tmp_path, capsys):
    print("solving the small network in ngspice", flush=True)
    record = tmp_path / "record.md"
    status = strings_metal.main([str(NETLIST), "--heads", str(HEADS), "--out", str(tmp_path),
                                 "--include", str(MODELS),
                                 "--taps", *map(str, TAPS), "--record", str(record)])
    output = capsys.readouterr().out
    assert status == 0, output
    errors, rise = expected()
    log = (tmp_path / "strings_metal.log").read_text()
    found = strings_metal.read_results(log, TAPS, log.count("v(foot_metal_0_") // 2)
    ratio, foot = strings_metal.errors(found, TAPS)
    for tap in TAPS:
        assert ratio[tap] == pytest.approx(errors[tap], abs=1e-6)
    assert foot == pytest.approx(rise, rel=1e-4)
    assert f"ratio_error_pct = {max(abs(e) for e in ratio.values()):.6g}" in output
    assert "make strings-metal" in record.read_text().splitlines()[0]


def test_missing_netlist_fails(tmp_path, capsys):
    print("checking a missing netlist", flush=True)
    status = strings_metal.main([str(tmp_path / "none.spice"), "--heads", str(HEADS), "--out", str(tmp_path),
                                 "--include", str(MODELS)])
    assert status == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("R21 a b notanumber", "is not a number"),
    ("R21 a b nan", "is not finite"),
    ("R21 a b -2", "negative wire resistance"),
    ("Q1 a b c npn", "line not understood"),
    ("X20 a b sky130_fd_pr__cap_mim_m3_1 w=1", "unknown device"),
])
def test_garbled_lines_fail(tmp_path, capsys, line, message):
    print(f"checking a garbled line: {line}", flush=True)
    text = NETLIST.read_text().replace(".ends", f"{line}\n.ends")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    status = strings_metal.main([str(garbled), "--heads", str(HEADS), "--out", str(tmp_path),
                                 "--include", str(MODELS), "--taps", "0", "1", "2"])
    assert status == 1
    assert message in capsys.readouterr().err


def test_missing_print_fails():
    print("checking a log with a voltage left out", flush=True)
    lines = []
    for excitation in ("a", "b"):
        lines.append(f"excitation {excitation}")
        for kind in ("metal", "bodies"):
            for tap in TAPS:
                lines += [f"v(sense_{kind}_{tap}_{tap}) = 1.1", f"v(ref_sense_{kind}_{tap}) = 1.2"]
    log = "\n".join(lines).replace("v(ref_sense_bodies_2) = 1.2", "")
    with pytest.raises(strings_metal.MetalError, match="no ref_sense voltage for bodies_2 in excitation a"):
        strings_metal.read_results(log, TAPS, 0)
