import pytest

from phadc import waveform


def test_crossings_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 2.0, 0.0, 0.0]
    assert waveform.crossings(time, values, 1.0) == [pytest.approx(0.5)]
    assert waveform.crossings(time, values, 1.0, rising=False) == [pytest.approx(2.5)]


def test_value_at_and_mean():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 1.0, 3.0]
    assert waveform.value_at(time, values, 2.0) == pytest.approx(2.0)
    assert waveform.mean(time, values, 0.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(time, values, 4.0)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time a b\n0 1 2\n1 3 4\n2 5 6\n")
    columns = waveform.read_table(path)
    assert columns["b"] == [2.0, 4.0, 6.0]


@pytest.mark.parametrize("text", [
    "time a\n0 1\n1 nan\n2 3\n",
    "time a\n0 1\n1 2 3\n2 3\n",
    "time a\n0 1\n1 x\n2 3\n",
    "time a\n0 1\n1 2\n0.5 3\n",
    "time a\n",
])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "absent.txt")
