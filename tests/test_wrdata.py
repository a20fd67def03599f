import numpy as np
import pytest

from honpixelreceiver.wrdata import read_table, read_value


class TableError(Exception):
    pass


HEADER = ["time", "v(a)"]


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_known_table(tmp_path):
    path = write(tmp_path, " time  V(A)\n 0 1.5\n 1e-9 -2\n\n 2e-9 3\n")
    table = read_table(path, HEADER, TableError)
    assert np.array_equal(table, [[0, 1.5], [1e-9, -2], [2e-9, 3]])


def test_equal_times_allowed_unless_strict(tmp_path):
    path = write(tmp_path, "time v(a)\n0 1\n0 2\n1 3\n")
    assert read_table(path, HEADER, TableError).shape == (3, 2)
    with pytest.raises(TableError, match="does not rise after data row 1"):
        read_table(path, HEADER, TableError, strictly_rising=True)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("time v(a)\n0 1\n1 2", "truncated"),
    ("time v(b)\n0 1\n1 2\n", "expected the header"),
    ("time v(a)\n0 1\n1 2 3\n", "line 3: expected 2 columns, found 3"),
    ("time v(a)\n0 1\n1 x\n", "line 3: not a number"),
    ("time v(a)\n0 1\n1 nan\n", "line 3: value is not finite"),
    ("time v(a)\n0 1\n", "fewer than two data rows"),
    ("time v(a)\n1 1\n0 2\n", "does not rise after data row 1"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        read_table(write(tmp_path, text), HEADER, TableError)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="absent.txt: no such file, so cannot read the waveform"):
        read_table(tmp_path / "absent.txt", HEADER, TableError, what="waveform")


def test_named_value(tmp_path):
    path = tmp_path / "balance.txt"
    path.write_text("balance_mv -23.5\n")
    assert read_value(path, "balance_mv", TableError) == -23.5


@pytest.mark.parametrize("text, message", [
    ("balance_mv\n", "expected 'balance_mv VALUE'"),
    ("other_mv 1\n", "expected 'balance_mv VALUE'"),
    ("balance_mv x\n", "not a number"),
    ("balance_mv inf\n", "not finite"),
])
def test_garbled_value_fails(tmp_path, text, message):
    path = tmp_path / "balance.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        read_value(path, "balance_mv", TableError)
    with pytest.raises(TableError, match="no such file"):
        read_value(tmp_path / "absent.txt", "balance_mv", TableError)
