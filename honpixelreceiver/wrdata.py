"""Files that the benches' control sections write: wrdata tables and single named values."""

import math
from pathlib import Path

import numpy as np


def read_text(path, error, what):
    """A text file's contents; a missing, unreadable or binary file raises error."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file, so cannot read the {what}") from None
    except OSError as failure:
        raise error(f"cannot read the {what} {path}: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path} is not a text file") from None


def read_fields(path, expected, error, what):
    """The 'key = value' lines of a file, which must give exactly the expected keys once each.

    Lines starting with # are comments.
    """
    text = read_text(path, error, what)
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key or not value:
            raise error(f"{path} line {number}: expected 'key = value', found {line!r}")
        if key in fields:
            raise error(f"{path} line {number}: {key} is given twice")
        fields[key] = value

    expected = set(expected)
    if set(fields) != expected:
        missing = ", ".join(sorted(expected - set(fields))) or "none"
        unknown = ", ".join(sorted(set(fields) - expected)) or "none"
        raise error(f"{path}: missing keys: {missing}; unknown keys: {unknown}")
    return fields


def read_table(path, header, error, *, what="table", strictly_rising=False):
    """The table as a numpy array, its first column rising; anything else raises error."""
    path = Path(path)
    text = read_text(path, error, what)
    if not text.strip():
        raise error(f"{path} is empty")

    # wrdata ends every row with a line end, so a missing one means a cut file
    if not text.endswith("\n"):
        raise error(f"{path} is truncated: its last line has no line end")

    lines = text.splitlines()
    names = [name.lower() for name in lines[0].split()]
    expected = [name.lower() for name in header]
    if names != expected:
        raise error(f"{path} line 1: expected the header '{' '.join(header)}', "
                    f"found {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise error(f"{path} line {number}: expected {len(header)} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path} line {number}: value is not finite in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise error(f"{path} has fewer than two data rows")

    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0 if strictly_rising else steps < 0):
        row = int(np.argmax(steps <= 0 if strictly_rising else steps < 0)) + 1
        raise error(f"{path}: the first column does not rise after data row {row}")
    return table


def read_value(path, name, error):
    """The number in a file of one line 'NAME VALUE', as the benches echo it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != name:
        raise error(f"{path}: expected '{name} VALUE'")
    try:
        value = float(fields[1])
    except ValueError:
        raise error(f"{path}: not a number") from None
    if not math.isfinite(value):
        raise error(f"{path}: not finite")
    return value
