"""Reception bench decoder: bit errors, pulse-width distortion and latency of rxd."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from honpixelreceiver.wrdata import read_fields, read_table

from honpixelreceiver import tia_waveform
from honpixelreceiver.tia_waveform import TiaWaveformError, read_tia_waveform, summarise

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATTERN = PROJECT_ROOT / "tests" / "cases" / "rx_pattern.txt"
WAVEFORM_NAME = "rxd.txt"

RISE = 1
FALL = -1

# The first pulses after the idle time still carry the receiver's settling, so
# we skip the first four preamble bits (their five edges) when taking the
# latency and use the twelve edges of the last twelve bits.
SETTLING_BITS = 4


class DecodeError(Exception):
    pass


@dataclass
class Pattern:
    t0_ns: float
    chip_ns: float
    edge_ns: float
    preamble: str
    payload: str

    @property
    def chips(self):
        chips = []
        for bit in self.preamble + self.payload:
            chips += [1, 0] if bit == "1" else [0, 1]
        return chips

    @property
    def payload_first_chip(self):
        return 2 * len(self.preamble)

    def chip_start_ns(self, index):
        # Ramps start on the chip boundary, so light crosses half level edge_ns / 2 later
        return self.t0_ns + index * self.chip_ns + self.edge_ns / 2


@dataclass
class Waveform:
    time_ns: np.ndarray
    margin_v: np.ndarray

    def is_high(self, time_ns):
        return np.interp(time_ns, self.time_ns, self.margin_v) > 0


@dataclass
class Edge:
    time_ns: float
    direction: int
    boundary: int = -1


@dataclass
class Measurement:
    errors: int
    pwd_pct: float
    latency_ns: float
    rise_delay_ns: float
    fall_delay_ns: float
    worst_deviation_ns: float = 0.0
    worst_pulse_ns: float = math.nan
    pwd_problem: str = ""


# Pattern file

def read_pattern(path):
    path = Path(path)
    fields = read_fields(path, ("t0_ns", "chip_ns", "edge_ns", "preamble", "payload"),
                         DecodeError, "pattern")

    numbers = {}
    for key in ("t0_ns", "chip_ns", "edge_ns"):
        try:
            numbers[key] = float(fields[key])
        except ValueError:
            raise DecodeError(f"{path}: {key} = {fields[key]!r} is not a number")
        if not math.isfinite(numbers[key]) or numbers[key] < 0:
            raise DecodeError(f"{path}: {key} = {fields[key]} is out of range")
    if not 0 <= numbers["edge_ns"] < numbers["chip_ns"]:
        raise DecodeError(f"{path}: edge_ns must be shorter than chip_ns")

    for key in ("preamble", "payload"):
        if set(fields[key]) - {"0", "1"}:
            raise DecodeError(f"{path}: {key} must be 0 and 1 only, found {fields[key]!r}")
    if len(fields["preamble"]) <= SETTLING_BITS:
        raise DecodeError(f"{path}: the preamble needs more than {SETTLING_BITS} bits")

    return Pattern(preamble=fields["preamble"], payload=fields["payload"], **numbers)


def transmitted_edges(pattern, first_boundary, last_boundary):
    # Idle light is dark on both sides of the chip stream
    levels = [0] + pattern.chips + [0]
    edges = []
    for boundary in range(first_boundary, last_boundary + 1):
        before, after = levels[boundary], levels[boundary + 1]
        if before != after:
            direction = RISE if after else FALL
            edges.append(Edge(pattern.chip_start_ns(boundary), direction, boundary))
    return edges


# Waveform file

def read_waveform(path):
    table = read_table(path, ["time", "v(rxd)", "v(vdd)"], DecodeError, what="waveform")
    time_ns = table[:, 0] * 1e9

    # Decision threshold is half the supply at each point
    return Waveform(time_ns, table[:, 1] - table[:, 2] / 2)


def crossings(waveform):
    high = waveform.margin_v > 0
    edges = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        t0, t1 = waveform.time_ns[index], waveform.time_ns[index + 1]
        v0, v1 = waveform.margin_v[index], waveform.margin_v[index + 1]
        time_ns = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        edges.append(Edge(float(time_ns), RISE if high[index + 1] else FALL))
    return edges


def check_coverage(waveform, start_ns, end_ns, what):
    first, last = waveform.time_ns[0], waveform.time_ns[-1]
    if first > start_ns or last < end_ns:
        raise DecodeError(f"the waveform runs from {first:.1f} to {last:.1f} ns and does not "
                          f"cover {what} ({start_ns:.1f} to {end_ns:.1f} ns)")


# Latency

def match_delays(measured, sent, received):
    # Each measured edge takes the first rxd edge of the same direction at or
    # after it, if that comes before the next sent edge of the same direction.
    # With the alternating preamble this is an 800 ns window, and no rxd edge
    # can serve two sent edges.
    delays = {RISE: [], FALL: []}
    for edge in measured:
        later = [other.time_ns for other in sent
                 if other.direction == edge.direction and other.time_ns > edge.time_ns]
        window_end = later[0] if later else math.inf
        for candidate in received:
            if candidate.direction == edge.direction and candidate.time_ns >= edge.time_ns:
                if candidate.time_ns < window_end:
                    delays[edge.direction].append(candidate.time_ns - edge.time_ns)
                break
    return delays


def measure_latency(pattern, received):
    sent = transmitted_edges(pattern, 0, len(pattern.chips))
    first, last = 2 * SETTLING_BITS, pattern.payload_first_chip - 1
    measured = [edge for edge in sent if first <= edge.boundary <= last]
    if not measured:
        raise DecodeError("the preamble has no edges after its settling bits")

    delays = match_delays(measured, sent, received)
    if not delays[RISE] and not delays[FALL]:
        raise DecodeError("no rxd edge follows the preamble's edges, so the latency cannot be measured")
    for direction, name in ((RISE, "rising"), (FALL, "falling")):
        if not delays[direction]:
            raise DecodeError(f"no {name} rxd edge follows the preamble's {name} edges, "
                              "so the latency cannot be measured")
    return float(np.mean(delays[RISE])), float(np.mean(delays[FALL]))


# Payload

def sample_times(pattern, latency_ns):
    first = pattern.payload_first_chip
    return np.array([pattern.chip_start_ns(index) + latency_ns + pattern.chip_ns / 2
                     for index in range(first, len(pattern.chips))])


def count_errors(pattern, waveform, latency_ns):
    sent = np.array(pattern.chips[pattern.payload_first_chip:], dtype=bool)
    received = waveform.is_high(sample_times(pattern, latency_ns))
    wrong_chips = (sent != received).reshape(-1, 2)
    return int(np.count_nonzero(wrong_chips.any(axis=1)))


def payload_edges(pattern):
    # The payload's edges run from the start of its first chip to the end of
    # its last. A run that begins in the preamble or goes on into the idle
    # tail has only one payload edge and is not a pulse we measure.
    first = pattern.payload_first_chip
    return transmitted_edges(pattern, first, len(pattern.chips))


def pair_edges(pattern, sent, received, latency_ns):
    half_chip = pattern.chip_ns / 2
    start = sent[0].time_ns + latency_ns - half_chip
    end = sent[-1].time_ns + latency_ns + half_chip
    inside = [edge for edge in received if start <= edge.time_ns <= end]
    if len(inside) != len(sent):
        return None, f"{len(inside)} rxd edges in the payload against {len(sent)} sent"

    for number, (edge, reference) in enumerate(zip(inside, sent), 1):
        if edge.direction != reference.direction:
            return None, f"payload edge {number} of rxd has the wrong direction"
        if abs(edge.time_ns - reference.time_ns - latency_ns) >= half_chip:
            return None, f"payload edge {number} of rxd is half a chip or more from its place"
    return inside, ""


def measure_pulse_widths(pattern, received, latency_ns):
    """Return the worst signed width error in ns, its sent start time, and a problem if any.

    Widths are only meaningful when every rxd edge in the payload pairs with
    its own sent edge. Otherwise we report a problem, and no pwd_pct is printed,
    so the distortion row reads not measured.
    """
    sent = payload_edges(pattern)
    if len(sent) < 2:
        return None, math.nan, "the payload has fewer than two edges"

    paired, problem = pair_edges(pattern, sent, received, latency_ns)
    if paired is None:
        return None, math.nan, problem

    worst, worst_start = 0.0, math.nan
    for index in range(len(sent) - 1):
        nominal = sent[index + 1].time_ns - sent[index].time_ns
        width = paired[index + 1].time_ns - paired[index].time_ns
        deviation = width - nominal
        if math.isnan(worst_start) or abs(deviation) > abs(worst):
            worst, worst_start = deviation, sent[index].time_ns
    return worst, worst_start, ""


# Measurement

def decode(pattern, waveform):
    preamble_end = pattern.chip_start_ns(pattern.payload_first_chip)
    check_coverage(waveform, pattern.t0_ns, preamble_end, "the preamble")

    received = crossings(waveform)
    rise_delay, fall_delay = measure_latency(pattern, received)
    latency = (rise_delay + fall_delay) / 2

    payload_end = pattern.chip_start_ns(len(pattern.chips)) + latency + pattern.chip_ns / 2
    check_coverage(waveform, pattern.t0_ns, payload_end, "the payload")

    errors = count_errors(pattern, waveform, latency)
    worst, worst_start, problem = measure_pulse_widths(pattern, received, latency)
    pwd_pct = math.nan if worst is None else abs(worst) / pattern.chip_ns * 100

    return Measurement(errors=errors, pwd_pct=pwd_pct, latency_ns=latency,
                       rise_delay_ns=rise_delay, fall_delay_ns=fall_delay,
                       worst_deviation_ns=worst, worst_pulse_ns=worst_start,
                       pwd_problem=problem)


def waveform_path(option):
    if option:
        return Path(option)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DecodeError("SIGNOFF_DIR is not set and no --wave was given")
    return Path(folder) / WAVEFORM_NAME


def tia_figures(pattern, path):
    waves = read_tia_waveform(path)
    chip_start = [pattern.t0_ns + index * pattern.chip_ns
                  for index in (0, pattern.payload_first_chip, len(pattern.chips))]
    return summarise(waves, *chip_start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.decode", description=__doc__)
    parser.add_argument("--wave", help=f"waveform from wrdata (default: $SIGNOFF_DIR/{WAVEFORM_NAME})")
    parser.add_argument("--pattern", default=str(DEFAULT_PATTERN),
                        help="pattern file (default: tests/cases/rx_pattern.txt)")
    parser.add_argument("--tia", help=f"TIA waveform from wrdata (default: {tia_waveform.WAVEFORM_NAME} "
                        "beside the rxd waveform, if it is there)")
    arguments = parser.parse_args(argv)

    try:
        pattern = read_pattern(arguments.pattern)
        wave = waveform_path(arguments.wave)
        result = decode(pattern, read_waveform(wave))
        tia_path = Path(arguments.tia) if arguments.tia else wave.parent / tia_waveform.WAVEFORM_NAME
        tia = None
        if arguments.tia or tia_path.exists():
            tia = tia_figures(pattern, tia_path)
    except (DecodeError, TiaWaveformError) as error:
        print(f"decode: error: {error}", file=sys.stderr)
        return 1

    if tia is None:
        print(f"decode: no {tia_path.name} beside {wave.name}, so the TIA figures are not printed",
              file=sys.stderr)

    if result.pwd_problem:
        print(f"decode: pulse width not measurable, {result.pwd_problem}, so no pwd_pct",
              file=sys.stderr)
    print(f"errors = {result.errors}")
    if not result.pwd_problem:
        print(f"pwd_pct = {result.pwd_pct:.2f}")
    print(f"latency_ns = {result.latency_ns:.2f}")
    if tia is not None:
        print(f"vtia3_sag_mv = {tia.vtia3_sag_mv:.2f}")
        print(f"vtia_sag_mv = {tia.vtia_sag_mv:.2f}")
        print(f"vout_swing_mv = {tia.vout_swing_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
