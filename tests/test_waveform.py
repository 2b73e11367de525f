import pytest

from measure.waveform import WaveformError, at, mean, read_table


def test_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) i(vdd)\n0 1 -2\n1e-9 3 -2\n2e-9 5 -2\n")
    table = read_table(path)
    assert at(table, "v(a)", 0.5e-9)[0] == pytest.approx(2)
    assert mean(table, "i(vdd)") == pytest.approx(-2)
    assert mean(table, "v(a)") == pytest.approx(3)


def test_missing_garbled_and_out_of_range(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "g.txt"
    path.write_text(" time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read_table(path)
    path.write_text(" time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    table = read_table(path)
    with pytest.raises(WaveformError):
        at(table, "v(a)", 3e-9)
    with pytest.raises(WaveformError):
        at(table, "v(b)", 1e-9)
