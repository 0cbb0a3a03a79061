import pytest

from phadc import conversion, decode, loop

PERIOD = 10e-6
VDD = 1.8


def synthetic_run(v_in, v_electrode=None, step=0.1e-6, stop=1308e-6):
    """Columns shaped like the conversion deck's wrdata for an ideal loop."""
    u = (v_in / decode.V_REF - decode.FIXED) / decode.STEERED
    bits = loop.run(u)[0]
    start = 35e-6
    columns = {name: [] for name in conversion.COLUMNS}
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        phase = (t - 5e-6) % PERIOD
        columns["time"].append(t)
        columns["clk"].append(VDD if 0 <= phase < PERIOD / 2 and t >= 5e-6 else 0.0)
        columns["rst"].append(0.0 if start + 1e-8 < t < start + 127 * PERIOD + 1e-8 else VDD)
        k = int((t - start - PERIOD / 2) // PERIOD) + 1
        columns["bitstream"].append(VDD * bits[k - 1] if 1 <= k <= 127 else 0.0)
        k = int((t - start) // PERIOD) + 1
        columns["decision"].append(VDD * bits[k - 1] if 1 <= k <= 127 else 0.0)
        columns["electrode"].append(v_in if v_electrode is None else v_electrode)
        columns["x1"].append(0.9 + 0.2)
        columns["x2"].append(0.9 - 0.3)
        columns["vcm"].append(0.9)
        columns["supply"].append(21e-6)
    return columns, loop.count(bits)


def test_code_and_error_of_an_ideal_run():
    columns, code = synthetic_run(1.0787)
    figures = conversion.measure(columns)
    assert figures["code"] == code
    assert figures["error_mv"] < 0.15
    assert figures["supply_ua"] == pytest.approx(21.0)
    assert figures["peak_x1_v"] == pytest.approx(0.2)
    assert figures["peak_x2_v"] == pytest.approx(0.3)


def test_error_of_a_known_offset():
    columns, _ = synthetic_run(0.9, v_electrode=0.902)
    figures = conversion.measure(columns)
    assert 1.85 < figures["error_mv"] < 2.15


def test_falling_edges_give_another_code():
    columns, code = synthetic_run(0.8)
    columns["clk"] = [VDD - value for value in columns["clk"]]
    with pytest.raises(conversion.ConversionError):
        conversion.measure(columns)


@pytest.mark.parametrize("name", ["bitstream", "decision"])
def test_missing_column_fails(name):
    columns, _ = synthetic_run(0.8)
    del columns[name]
    with pytest.raises(conversion.ConversionError, match="missing columns"):
        conversion.measure(columns)


@pytest.mark.parametrize("column", ["bitstream", "decision"])
def test_register_that_disagrees_with_the_latch_fails(column):
    columns, _ = synthetic_run(0.8)
    start = 35e-6 + 40 * PERIOD
    columns[column] = [VDD - value if start + 0.6 * PERIOD < t < start + 1.4 * PERIOD else value
                       for t, value in zip(columns["time"], columns[column])]
    with pytest.raises(conversion.ConversionError, match="decision 41 is"):
        conversion.measure(columns)


def test_short_run_fails():
    columns, _ = synthetic_run(0.8, stop=900e-6)
    with pytest.raises(conversion.ConversionError):
        conversion.measure(columns)


def test_reset_that_never_falls_fails():
    columns, _ = synthetic_run(0.8)
    columns["rst"] = [VDD] * len(columns["rst"])
    with pytest.raises(conversion.ConversionError):
        conversion.measure(columns)


def write_run(path, columns):
    names = list(conversion.COLUMNS)
    lines = [" ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.9g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def figures_printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_both_ends_of_the_span(tmp_path, capsys):
    codes = {}
    for volts in ("0.65", "1.15"):
        columns, codes[volts] = synthetic_run(float(volts), step=0.25e-6)
        write_run(tmp_path / f"conversion_{volts}.txt", columns)
    assert conversion.main([str(tmp_path), "--inputs", "0.65", "1.15"]) == 0
    lines = figures_printed(capsys)
    assert int(lines["code_0v65"]) == codes["0.65"]
    assert int(lines["code_1v15"]) == codes["1.15"]
    assert codes["1.15"] > 2 * codes["0.65"]
    assert float(lines["vin_v_1v15"]) == pytest.approx(1.15)
    assert float(lines["error_mv"]) < 0.15


@pytest.mark.parametrize("order", [(0.001, 0.003), (0.003, 0.001)])
def test_worst_of_two_runs_in_both_orders(tmp_path, capsys, order):
    for volts, shift in zip(("0.65", "1.15"), order):
        columns, _ = synthetic_run(float(volts) - shift, v_electrode=float(volts), step=0.25e-6)
        write_run(tmp_path / f"conversion_{volts}.txt", columns)
    assert conversion.main([str(tmp_path), "--inputs", "0.65", "1.15"]) == 0
    assert 2.8 < float(figures_printed(capsys)["error_mv"]) < 3.2


def test_missing_run_fails(tmp_path):
    columns, _ = synthetic_run(0.65, step=0.25e-6)
    write_run(tmp_path / "conversion_0.65.txt", columns)
    assert conversion.main([str(tmp_path), "--inputs", "0.65", "1.15"]) == 1


def test_electrode_off_the_span_end_fails(tmp_path, capsys):
    columns, _ = synthetic_run(1.15, v_electrode=1.1485, step=0.25e-6)
    write_run(tmp_path / "conversion_1.15.txt", columns)
    assert conversion.main([str(tmp_path), "--inputs", "1.15"]) == 1
    assert "not at 1.15 V" in capsys.readouterr().err


@pytest.mark.parametrize("volts", ["low", "nan"])
def test_garbled_input_fails(tmp_path, volts):
    columns, _ = synthetic_run(0.65, step=0.25e-6)
    write_run(tmp_path / f"conversion_{volts}.txt", columns)
    assert conversion.main([str(tmp_path), "--inputs", volts]) == 1


def test_garbled_table_fails(tmp_path, capsys):
    columns, _ = synthetic_run(0.65, step=0.25e-6)
    path = tmp_path / "conversion_0.65.txt"
    write_run(path, columns)
    lines = path.read_text().splitlines()
    words = lines[100].split()
    words[3] = "x"
    lines[100] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert conversion.main([str(tmp_path), "--inputs", "0.65"]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_second_conversion_of_a_run(tmp_path, capsys):
    first, code = synthetic_run(0.95, step=0.25e-6)
    second, _ = synthetic_run(0.95, step=0.25e-6)
    shift = 1280e-6
    keep_first = [index for index, t in enumerate(first["time"]) if t <= 1310e-6]
    keep_second = [index for index, t in enumerate(second["time"]) if t + shift > 1310e-6]
    joined = {name: [first[name][index] for index in keep_first]
              + [second[name][index] + (shift if name == "time" else 0.0) for index in keep_second]
              for name in conversion.COLUMNS}
    figures = conversion.measure(joined, index=1)
    assert figures["code"] == code
    write_run(tmp_path / "two.txt", joined)
    assert conversion.consecutive([str(tmp_path / "two.txt")]) == 0
    assert "code_difference = 0" in capsys.readouterr().out
    with pytest.raises(conversion.ConversionError):
        conversion.measure(joined, index=2)
