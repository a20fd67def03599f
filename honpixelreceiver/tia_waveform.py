"""TIA rails and output through the reception bench's payload, from its tia.txt."""

from dataclasses import dataclass

import numpy as np

from honpixelreceiver.wrdata import read_table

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
    table = read_table(path, ["time", *COLUMNS.values()], TiaWaveformError, what="TIA waveform")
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
