"""Chip errors of rxd against the transmitted chips, sampled at each chip's centre after the latency."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from honpixelreceiver.wrdata import read_fields, read_table

WAVEFORM_HEADER = ["time", "v(rxd)", "v(vdd)"]
MAX_LAG_NS = 400.0
LAG_STEP_NS = 1.0

# A Manchester stream one chip late correlates with the chips at -0.5, and an inverted one
# one chip late at +0.5, so a match must reach well beyond 0.5 either way.
MIN_CORRELATION = 0.65


class ChipErrorsError(Exception):
    pass


@dataclass
class Stream:
    t0_ns: float
    chip_ns: float
    edge_ns: float
    settling_chips: int
    chips: list

    def light_at(self, index):
        # Ramps start on the chip boundary, so light crosses half level edge_ns / 2 later
        return self.t0_ns + index * self.chip_ns + self.edge_ns / 2

    @property
    def judged(self):
        return len(self.chips) - self.settling_chips


@dataclass
class Count:
    errors: int
    judged: int
    light_errors: int
    dark_errors: int
    latency_ns: float
    correlation: float

    @property
    def rate(self):
        return self.errors / self.judged


# Stream file

def stream_text(stream, source=""):
    lines = [f"# Chip stream{' written by ' + source if source else ''}; 1 is light."]
    lines += [
        f"t0_ns = {stream.t0_ns:g}",
        f"chip_ns = {stream.chip_ns:g}",
        f"edge_ns = {stream.edge_ns:g}",
        f"settling_chips = {stream.settling_chips}",
        "chips = " + "".join(str(chip) for chip in stream.chips),
    ]
    return "\n".join(lines) + "\n"


def read_stream(path):
    path = Path(path)
    fields = read_fields(path, ("t0_ns", "chip_ns", "edge_ns", "settling_chips", "chips"),
                         ChipErrorsError, "chip stream")

    numbers = {}
    for key in ("t0_ns", "chip_ns", "edge_ns", "settling_chips"):
        try:
            numbers[key] = float(fields[key])
        except ValueError:
            raise ChipErrorsError(f"{path}: {key} = {fields[key]!r} is not a number") from None
        if not math.isfinite(numbers[key]) or numbers[key] < 0:
            raise ChipErrorsError(f"{path}: {key} = {fields[key]} is out of range")
    if not 0 <= numbers["edge_ns"] < numbers["chip_ns"]:
        raise ChipErrorsError(f"{path}: edge_ns must be shorter than chip_ns")
    if numbers["settling_chips"] != int(numbers["settling_chips"]):
        raise ChipErrorsError(f"{path}: settling_chips must be a whole number")

    chips = fields["chips"]
    if set(chips) - {"0", "1"}:
        raise ChipErrorsError(f"{path}: chips must be 0 and 1 only")
    settling = int(numbers.pop("settling_chips"))
    if settling >= len(chips):
        raise ChipErrorsError(f"{path}: all {len(chips)} chips are settling chips, so none is judged")
    return Stream(settling_chips=settling, chips=[int(chip) for chip in chips], **numbers)


def read_rxd(path):
    """Time in ns and rxd less half the supply, from ngspice's wrdata."""
    table = read_table(path, WAVEFORM_HEADER, ChipErrorsError, what="rxd waveform")
    return table[:, 0] * 1e9, table[:, 1] - table[:, 2] / 2


# Latency

def sent_levels(stream, time_ns):
    # +1 for light, -1 for dark, the idle light around the stream dark
    index = np.floor((time_ns - stream.light_at(0)) / stream.chip_ns).astype(int)
    chips = np.array(stream.chips)
    inside = (index >= 0) & (index < len(chips))
    levels = -np.ones(len(time_ns))
    levels[inside] = 2.0 * chips[index[inside]] - 1
    return levels


def correlation(stream, time_ns, margin_v, lags_ns):
    start = stream.light_at(stream.settling_chips)
    end = stream.light_at(len(stream.chips))
    grid = np.arange(start, end, LAG_STEP_NS)
    sent = sent_levels(stream, grid)
    return np.array([np.mean(sent * np.sign(np.interp(grid + lag, time_ns, margin_v)))
                     for lag in lags_ns])


def find_latency(stream, time_ns, margin_v, max_lag_ns=MAX_LAG_NS):
    """The lag of rxd behind the light, and its correlation with the chips there."""
    lags = np.arange(0.0, max_lag_ns + LAG_STEP_NS / 2, LAG_STEP_NS)
    values = correlation(stream, time_ns, margin_v, lags)
    best = int(np.argmax(values))
    worst = int(np.argmin(values))

    if -values[worst] >= MIN_CORRELATION and -values[worst] > values[best]:
        raise ChipErrorsError(f"rxd is inverted: it correlates with the chips at {values[worst]:.2f} "
                              f"at {lags[worst]:g} ns, against at most {values[best]:+.2f}")
    at_end = best in (0, len(lags) - 1)
    if values[best] < MIN_CORRELATION:
        where = ", the end of the search, so its latency may be outside it" if at_end else ""
        raise ChipErrorsError(f"rxd does not follow the chips: its best correlation is "
                              f"{values[best]:.2f} at {lags[best]:g} ns{where}")
    if at_end:
        raise ChipErrorsError(f"rxd correlates best at {lags[best]:g} ns, the end of the searched "
                              f"0 to {max_lag_ns:g} ns, so its latency is outside it")
    return float(lags[best]), float(values[best])


# Count

def count_errors(stream, time_ns, margin_v, max_lag_ns=MAX_LAG_NS):
    first, last = stream.light_at(stream.settling_chips), stream.light_at(len(stream.chips))
    if time_ns[0] > first or time_ns[-1] < last + max_lag_ns:
        raise ChipErrorsError(f"the rxd waveform runs from {time_ns[0]:.1f} to {time_ns[-1]:.1f} ns "
                              f"and does not cover the judged chips and the searched latency "
                              f"({first:.1f} to {last + max_lag_ns:.1f} ns)")

    latency, peak = find_latency(stream, time_ns, margin_v, max_lag_ns)
    indices = np.arange(stream.settling_chips, len(stream.chips))
    centres = stream.light_at(indices) + stream.chip_ns / 2 + latency
    received = np.interp(centres, time_ns, margin_v) > 0
    sent = np.array(stream.chips)[indices].astype(bool)

    light_errors = int(np.count_nonzero(sent & ~received))
    dark_errors = int(np.count_nonzero(~sent & received))
    return Count(errors=light_errors + dark_errors, judged=len(indices),
                 light_errors=light_errors, dark_errors=dark_errors,
                 latency_ns=latency, correlation=peak)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.chip_errors", description=__doc__)
    parser.add_argument("--wave", required=True, help="rxd waveform from wrdata (time v(rxd) v(vdd))")
    parser.add_argument("--chips", required=True, help="chip stream file")
    arguments = parser.parse_args(argv)

    try:
        count = count_errors(read_stream(arguments.chips), *read_rxd(arguments.wave))
    except ChipErrorsError as error:
        print(f"chip_errors: error: {error}", file=sys.stderr)
        return 1
    print(f"errors = {count.errors}")
    print(f"chips = {count.judged}")
    print(f"light_errors = {count.light_errors}")
    print(f"dark_errors = {count.dark_errors}")
    print(f"latency_ns = {count.latency_ns:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
