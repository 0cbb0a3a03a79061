import pytest

from phadc import offset_trim, spice_run
from phadc.offset_trim import MIDDLE, PH_4, PH_10, PROBE

STEP = 0.35e-3
SEGMENT = 0.0006


def model(gain_error, offset):
    """Estimate of a converter with a gain error and an input offset, trimmed like the real one."""
    def estimate(v_in, gain_code, offset_code):
        return (v_in + offset) * (1 + gain_error) / (1 + SEGMENT * gain_code) + offset_code * STEP
    return estimate


def characterization(estimate):
    found = {}
    for gain in (-PROBE, 0, PROBE):
        for v_in in (PH_4, PH_10):
            found[gain, 0, v_in] = estimate(v_in, gain, 0)
    for offset in (-PROBE, PROBE):
        found[0, offset, PH_10] = estimate(PH_10, 0, offset)
    return found


def test_buffer_inputs_follow_the_nernst_slope():
    assert PH_4 - MIDDLE == pytest.approx(0.17748, abs=1e-5)
    assert MIDDLE - PH_10 == pytest.approx(0.17748, abs=1e-5)


def test_estimate_from_balance():
    assert offset_trim.estimate(0.9e-6, 1.9e-6) == pytest.approx(0.9)
    assert offset_trim.estimate(1.0e-6, 1.9e-6) > offset_trim.estimate(0.9e-6, 1.9e-6)
    with pytest.raises(offset_trim.TrimError, match="outside 0 to 1"):
        offset_trim.estimate(-1.0e-6, 1.9e-6)
    with pytest.raises(offset_trim.TrimError, match="cannot balance"):
        offset_trim.estimate(0.9e-6, -1.9e-6)
    with pytest.raises(offset_trim.TrimError, match="not a number"):
        offset_trim.estimate(float("nan"), 1.9e-6)


def test_steered_current_from_both_ends():
    steered, move = offset_trim.steered_current({PH_10: (0.6e-6, -1.3e-6), PH_4: (1.2e-6, -0.7e-6)})
    assert steered == pytest.approx(1.9e-6)
    assert move == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("nets, message", [
    ({PH_10: (0.6e-6, -1.3e-6), PH_4: (1.2e-6, -0.70004e-6)}, "moves by"),
    ({PH_10: (0.6e-6, -1.3e-6)}, "needs two inputs"),
    ({PH_10: (0.6e-6,), PH_4: (1.2e-6, -0.7e-6)}, "both decisions"),
    ({PH_10: (0.6e-6, float("nan")), PH_4: (1.2e-6, -0.7e-6)}, "both decisions"),
    ({PH_10: (-1.3e-6, 0.6e-6), PH_4: (-0.7e-6, 1.2e-6)}, "cannot balance"),
])
def test_steered_current_rejects(nets, message):
    with pytest.raises(offset_trim.TrimError, match=message):
        offset_trim.steered_current(nets)


@pytest.mark.parametrize("error, code", [(3.3e-3, -9), (-3.3e-3, 9), (30e-3, -64), (-30e-3, 63)])
def test_offset_code(error, code):
    assert offset_trim.choose_offset(error, STEP) == code
    if abs(code) < 60:
        assert abs(error + code * STEP) < STEP / 2


def test_offset_code_needs_a_step():
    with pytest.raises(offset_trim.TrimError):
        offset_trim.choose_offset(1e-3, 0.0)


@pytest.mark.parametrize("gain_error, code", [(0.003, 5), (-0.003, -5), (0.0, 0)])
def test_gain_code(gain_error, code):
    slopes = {gain: (1 + gain_error) / (1 + SEGMENT * gain) for gain in (-PROBE, 0, PROBE)}
    assert offset_trim.choose_gain(slopes) == code


@pytest.mark.parametrize("gain_error, offset", [(0.003, 2e-3), (-0.004, -2e-3), (0.002, -5e-3), (-0.001, 4e-3)])
def test_plan_trims_both_signs(gain_error, offset):
    estimate = model(gain_error, offset)
    gain, code, error, step = offset_trim.plan(characterization(estimate))
    assert step == pytest.approx(STEP, rel=1e-6)
    assert error == pytest.approx(estimate(MIDDLE, gain, 0) - MIDDLE, abs=5e-6)
    assert abs(estimate(MIDDLE, gain, code) - MIDDLE) <= STEP / 2 + 1e-6
    slope = (estimate(PH_4, gain, code) - estimate(PH_10, gain, code)) / (PH_4 - PH_10)
    assert abs(slope - 1) < SEGMENT


@pytest.mark.parametrize("gain_error", [0.015, -0.015, 0.0004])
def test_gain_error_before_trim(gain_error):
    estimate = model(gain_error, 2e-3)
    untrimmed = {v_in: estimate(v_in, 0, 0) for v_in in (PH_10, MIDDLE, PH_4)}
    assert offset_trim.gain_error_pct(untrimmed) == pytest.approx(gain_error * 100, rel=1e-6)


def test_gain_error_needs_both_inputs():
    with pytest.raises(offset_trim.TrimError):
        offset_trim.gain_error_pct({PH_10: 0.72, MIDDLE: 0.9})
    with pytest.raises(offset_trim.TrimError):
        offset_trim.gain_error_pct({PH_10: 0.72, PH_4: float("nan")})


def test_plan_needs_every_point():
    found = characterization(model(0.0, 0.0))
    del found[0, PROBE, PH_10]
    with pytest.raises(offset_trim.TrimError):
        offset_trim.plan(found)


def test_trim_pins():
    assert spice_run.code_bits(-1) == [1] * 7
    assert spice_run.code_bits(-64) == [0] * 6 + [1]
    assert spice_run.code_bits(63) == [1] * 6 + [0]
    assert spice_run.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        spice_run.code_bits(64)
    lines = spice_run.alter_trim(-64, 5, 1.8).splitlines()
    assert lines[6] == "alter vgain_trim_6_level dc = 1.8"
    assert lines[0] == "alter vgain_trim_0_level dc = 0"
    assert lines[7] == "alter voffset_trim_0_level dc = 1.8"
    assert lines[9] == "alter voffset_trim_2_level dc = 1.8"
    assert len(lines) == 14
    deck = spice_run.trim_decoder(63, -1)
    assert "vgain_trim_5_level gain_trim_5_level 0 dc {1*vdd}" in deck
    assert "vgain_trim_6_level gain_trim_6_level 0 dc {0*vdd}" in deck
    assert "roffset_trim_6 offset_trim_6_level offset_trim_6 1k" in deck
    assert deck.rstrip().endswith("trim_decoder")


def write_setting(path, rows, names="v-sweep net input signal reference offset hold decision"):
    text = names + "\n"
    path.write_text(text + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_read_setting_at_both_decisions(tmp_path):
    path = tmp_path / "setting.txt"
    write_setting(path, [(0, 0.6e-6, PH_10, 1.2e-6, 2e-6, 0, 0.002, 0), (1.8, -1.3e-6, PH_10, 1.2e-6, 2e-6, 0, 0.002, 1.8),
                         (0, 1.2e-6, PH_4, 1.8e-6, 2e-6, 0, 0.002, 0), (1.8, -0.7e-6, PH_4, 1.8e-6, 2e-6, 0, 0.002, 1.8)])
    nets, signal, reference, _ = offset_trim.read_setting(path, 1.8, (PH_10, PH_4), True)
    assert nets == {PH_10: (0.6e-6, -1.3e-6), PH_4: (1.2e-6, -0.7e-6)}
    assert signal == 1.2e-6 and reference == 2e-6


def test_read_setting_at_zero(tmp_path):
    path = tmp_path / "setting.txt"
    write_setting(path, [(1.8, 0.9e-6, MIDDLE, 1.5e-6, 2e-6, 0, 0.002, 0)])
    nets, _, _, _ = offset_trim.read_setting(path, 1.8, (MIDDLE,), False)
    assert nets == {MIDDLE: (0.9e-6,)}


GOOD = [(0, 0.9e-6, MIDDLE, 1.5e-6, 2e-6, 0, 0, 0), (1.8, -1e-6, MIDDLE, 1.5e-6, 2e-6, 0, 0, 1.8)]


@pytest.mark.parametrize("rows, error, message", [
    (GOOD[:1], offset_trim.TrimError, "1 rows where 2"),
    ([GOOD[0], (1.8, "x", MIDDLE, 1.5e-6, 2e-6, 0, 0, 1.8)], spice_run.SpiceError, None),
    ([GOOD[0], (1.8, "nan", MIDDLE, 1.5e-6, 2e-6, 0, 0, 1.8)], spice_run.SpiceError, None),
    ([GOOD[0], (1.8, -1e-6, MIDDLE, 1.5e-6, 2e-6, 0, 0)], spice_run.SpiceError, None),
    ([(0, 0.9e-6, PH_4, 1.5e-6, 2e-6, 0, 0, 0), (1.8, -1e-6, PH_4, 1.5e-6, 2e-6, 0, 0, 1.8)], offset_trim.TrimError,
     "the input sits"),
    ([GOOD[0], (1.8, -1e-6, MIDDLE, 1.5e-6, 2e-6, 0, 0, 0.9)], offset_trim.TrimError, "d sits at"),
    ([(0, 0.9e-6, MIDDLE, 1.5e-6, 0.2e-6, 0, 0, 0), (1.8, -1e-6, MIDDLE, 1.5e-6, 0.2e-6, 0, 0, 1.8)],
     offset_trim.TrimError, "reference copy"),
    ([GOOD[0], (1.8, -1e-6, MIDDLE, 1.5e-6, 2e-6, 0, 0.2, 1.8)], offset_trim.TrimError, "holds sum"),
    ([(0, 0.9e-6, MIDDLE, 1.5e-6, 2e-6, 0, -0.2, 0), GOOD[1]], offset_trim.TrimError, "holds sum"),
])
def test_read_setting_rejects_garbled(tmp_path, rows, error, message):
    path = tmp_path / "setting.txt"
    write_setting(path, rows)
    with pytest.raises(error, match=message):
        offset_trim.read_setting(path, 1.8, (MIDDLE,), True)


@pytest.mark.parametrize("column", ["hold", "decision"])
def test_read_setting_needs_every_column(tmp_path, column):
    path = tmp_path / "setting.txt"
    names = "v-sweep net input signal reference offset hold decision".split()
    keep = [index for index, name in enumerate(names) if name != column]
    write_setting(path, [tuple(row[index] for index in keep) for row in GOOD],
                  names=" ".join(names[index] for index in keep))
    with pytest.raises(offset_trim.TrimError, match=f"no {column} column"):
        offset_trim.read_setting(path, 1.8, (MIDDLE,), True)


def test_read_setting_missing_file(tmp_path):
    with pytest.raises(spice_run.SpiceError):
        offset_trim.read_setting(tmp_path / "absent.txt", 1.8, (MIDDLE,), False)


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert offset_trim.main() != 0


class FakeBench:
    vdd = 1.8


def test_setting_lines_sweep_the_decision_only_when_asked():
    both = offset_trim.setting_lines(FakeBench(), "steering", 0, 0, (PH_10, PH_4), True).splitlines()
    assert [line for line in both if line.startswith("dc ")] == [
        f"dc vd 0 1.8 1.8 vel {PH_10:.9g} {PH_4 + 1e-3 * (PH_4 - PH_10):.9g} {PH_4 - PH_10:.9g}"]
    assert "alter vd dc = 0" not in both
    zero = offset_trim.setting_lines(FakeBench(), "untrimmed", 0, 0, (MIDDLE,), False).splitlines()
    assert zero.index("alter vd dc = 0") < zero.index("op")
    assert f"alter vel dc = {MIDDLE:.9g}" in zero
    assert zero[-2].split()[-1] == "decision"


def test_deck_drives_decision_and_reset_through_1_kohm():
    class Bench(FakeBench):
        def includes(self):
            return ".include cells.spice\n"

    lines = [line.split() for line in offset_trim.deck(Bench(), "op").splitlines() if line and line[0] in "vbrVBR"]
    driven_by_sources = {words[1] for words in lines if words[0][0] in "vbVB"}
    for net in ("d", "d_b", "rst", "rst_b", "rst_int2", "rst_b_int2"):
        assert net not in driven_by_sources
        assert sum(1 for words in lines if words[0][0] in "rR" and net in words[1:3] and words[3] == "1k") == 1
    assert "xintegrator2 vdd 0 ib_int2 vcm x1 x2 rst_int2 rst_b_int2 integrator2" in offset_trim.deck(Bench(), "op")


def test_fingerprint_reads_every_device_in_order():
    log = "\n".join(f"mismatch device_{index} {index * 1e-3:g}" for index in range(len(offset_trim.FINGERPRINT)))
    assert offset_trim.fingerprint("noise\n" + log) == tuple(index * 1e-3 for index in range(len(offset_trim.FINGERPRINT)))


@pytest.mark.parametrize("log, message", [
    ("mismatch device_0 0.001\n", "no single threshold shift"),
    ("mismatch device_0 nan\n", "not a number"),
    ("mismatch device_0 0.001 0.002\n", "no single threshold shift"),
    ("mismatch device_0\n", "garbled"),
])
def test_fingerprint_rejects(log, message):
    with pytest.raises(offset_trim.TrimError, match=message):
        offset_trim.fingerprint(log)


def test_deck_echoes_the_draw_before_any_analysis():
    class Bench(FakeBench):
        def includes(self):
            return ".include cells.spice\n"

    text = offset_trim.deck(Bench(), "op")
    control = text[text.index(".control"):]
    assert control.index("echo mismatch device_0") < control.index("\nop")
