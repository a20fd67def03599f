"""TIA rails and output through the reception bench's payload, from its tia.txt."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WAVEFORM_NAME = "tia.txt"
COLUMNS = {
    "vtia": "v(xdut.xcore.vtia)",
    "vtia3": "v(xdut.vtia3)",
    "o1": "v(xdut.xcore.xtia.o1)",
    "o2": "v(xdut.xcore.xtia.o2)",
    "vout": "v(xdut.vout)",
}
QUIET_NS = 2000.0


class TiaWaveformError(Exception):
    pass


@dataclass
class TiaSummary:
    vtia3_sag_mv: float
    vtia_sag_mv: float
    vout_swing_mv: float


def read_tia_waveform(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TiaWaveformError(f"cannot read the TIA waveform {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise TiaWaveformError(f"{path} is not a text file")
    if not text.strip():
        raise TiaWaveformError(f"{path} is empty")
    if not text.endswith("\n"):
        raise TiaWaveformError(f"{path} is truncated: its last line has no line end")

    lines = text.splitlines()
    expected = ["time", *COLUMNS.values()]
    header = [name.lower() for name in lines[0].split()]
    if header != expected:
        raise TiaWaveformError(f"{path} line 1: expected the header '{' '.join(expected)}', "
                               f"found {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise TiaWaveformError(f"{path} line {number}: expected {len(expected)} columns, "
                                   f"found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TiaWaveformError(f"{path} line {number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise TiaWaveformError(f"{path} line {number}: value is not finite in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise TiaWaveformError(f"{path} has fewer than two data rows")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise TiaWaveformError(f"{path}: time goes backwards")
    waves = {"time_ns": table[:, 0] * 1e9}
    for index, name in enumerate(COLUMNS, 1):
        waves[name] = table[:, index]
    return waves


def window(waves, name, start_ns, end_ns):
    time_ns = waves["time_ns"]
    if time_ns[0] > start_ns or time_ns[-1] < end_ns:
        raise TiaWaveformError(f"the TIA waveform runs from {time_ns[0]:.1f} to {time_ns[-1]:.1f} ns "
                               f"and does not cover {start_ns:.1f} to {end_ns:.1f} ns")
    inside = (time_ns > start_ns) & (time_ns < end_ns)
    times = np.concatenate(([start_ns], time_ns[inside], [end_ns]))
    values = np.interp(times, time_ns, waves[name])
    return times, values


def quiet_mean(waves, name, first_chip_ns):
    times, values = window(waves, name, first_chip_ns - QUIET_NS, first_chip_ns)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def summarise(waves, first_chip_ns, payload_start_ns, payload_end_ns):
    """Rail sags below their quiet level and the output swing, over the payload."""
    if not first_chip_ns <= payload_start_ns < payload_end_ns:
        raise TiaWaveformError("the payload must start after the first chip and end after it starts")

    sags = {}
    for name in ("vtia3", "vtia"):
        quiet = quiet_mean(waves, name, first_chip_ns)
        _, values = window(waves, name, payload_start_ns, payload_end_ns)
        sags[name] = (quiet - float(values.min())) * 1e3
    _, vout = window(waves, "vout", payload_start_ns, payload_end_ns)

    return TiaSummary(vtia3_sag_mv=sags["vtia3"], vtia_sag_mv=sags["vtia"],
                      vout_swing_mv=float(vout.max() - vout.min()) * 1e3)
