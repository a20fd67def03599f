"""Droop bench post: the TIA loop at the drooped bias and the first dark chip after the light run."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from honpixelreceiver.wrdata import read_table, read_value

from honpixelreceiver import loop

WAVEFORM_NAME = "droop.txt"
HOLD_NAME = "hold.txt"
HEADER = ["time", "v(rxd)", "v(vdd)", "v(vout)", "v(vtia3)", "v(chips)"]

CHIP_NS = 200.0
CHIP_HALF_LEVEL = 0.5
LIGHT_RUN_CHIPS = 2
QUIET_NS = 500.0
MIN_SWING_V = 0.01
HOLD_TOLERANCE_V = 0.002

RISE = 1
FALL = -1


class DroopError(Exception):
    pass


# Files

def read_waveform(path):
    table = read_table(path, HEADER, DroopError, what="waveform")
    waveform = {name: table[:, column] for column, name in enumerate(HEADER)}
    waveform["time_ns"] = waveform.pop("time") * 1e9
    return waveform


def read_hold(path):
    return read_value(path, "vtia3_op_v", DroopError)


# Edges

def crossings(time_ns, signal, level):
    above = signal > level
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time_ns[index], time_ns[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append((float(t0 + (t1 - t0) * (level - v0) / (v1 - v0)),
                      RISE if above[index + 1] else FALL))
    return edges


def first_dark_chip(waveform):
    """Sent times of the light run's start, the first dark chip's start, and the start and end
    of the light chip after it."""
    sent = crossings(waveform["time_ns"], waveform["v(chips)"], CHIP_HALF_LEVEL)
    for index in range(len(sent) - 3):
        group = sent[index:index + 4]
        if [direction for _, direction in group] != [RISE, FALL, RISE, FALL]:
            continue
        start, dark, light, end = [time for time, _ in group]
        if dark - start < (LIGHT_RUN_CHIPS - 0.5) * CHIP_NS:
            continue
        for what, length in (("dark chip", light - dark), ("light chip", end - light)):
            if abs(length - CHIP_NS) > 0.01 * CHIP_NS:
                raise DroopError(f"the {what} after the light run at {start:.1f} ns lasts "
                                 f"{length:.1f} ns, not one chip of {CHIP_NS:g} ns")
        return start, dark, light, end
    raise DroopError(f"the chip stream has no light run of {LIGHT_RUN_CHIPS} chips "
                     "followed by a lone dark and a lone light chip")


def check_coverage(waveform, start_ns, end_ns, what):
    first, last = waveform["time_ns"][0], waveform["time_ns"][-1]
    if first > start_ns or last < end_ns:
        raise DroopError(f"the waveform runs from {first:.1f} to {last:.1f} ns and does not "
                         f"cover {what} ({start_ns:.1f} to {end_ns:.1f} ns)")


# Figures

def burst_start(waveform):
    sent = crossings(waveform["time_ns"], waveform["v(chips)"], CHIP_HALF_LEVEL)
    if not sent or sent[0][1] != RISE:
        raise DroopError("the chip stream does not start dark")
    return sent[0][0]


def quiet_mean(waveform, name, before_ns):
    time_ns = waveform["time_ns"]
    inside = (time_ns >= before_ns - QUIET_NS) & (time_ns < before_ns)
    if np.count_nonzero(inside) < 2:
        raise DroopError(f"the waveform has no dark time before the burst to take {name}'s "
                         "quiescent level from")
    return float(np.mean(waveform[name][inside]))


def vtia3_droop(waveform, start_ns, end_ns):
    """Lowest vtia3 in the burst and its sag from the quiescent level, in V."""
    time_ns = waveform["time_ns"]
    inside = (time_ns >= start_ns) & (time_ns <= end_ns)
    lowest = float(np.min(waveform["v(vtia3)"][inside]))
    return lowest, quiet_mean(waveform, "v(vtia3)", start_ns) - lowest


def dark_pulse(waveform, dark_ns, end_ns):
    """rxd's low pulse for the dark chip at dark_ns, with end_ns the end of the light chip after
    it: (width in ns, problem).

    The rise that ends the pulse may come more than a chip late in overload, so we take
    rxd's edges until a chip after end_ns and expect the fall, the rise and perhaps the next fall.
    """
    margin = waveform["v(rxd)"] - waveform["v(vdd)"] / 2
    time_ns = waveform["time_ns"]
    if np.interp(dark_ns, time_ns, margin) <= 0:
        return math.nan, "rxd is already low when the light run ends"
    window_end = end_ns + CHIP_NS
    edges = [edge for edge in crossings(time_ns, margin, 0.0) if dark_ns <= edge[0] < window_end]
    directions = [direction for _, direction in edges]
    if directions not in ([FALL, RISE], [FALL, RISE, FALL]):
        names = " ".join("fall" if direction == FALL else "rise" for direction in directions)
        return math.nan, (f"rxd has edges [{names}] from {dark_ns:.1f} to {window_end:.1f} ns, "
                          "not the dark chip's fall and the light chip's rise")
    return edges[1][0] - edges[0][0], ""


def recovery(waveform, start_ns, dark_ns, end_ns, burst_ns):
    """Time from the light-to-dark edge to vout rising through the middle of its swing.

    The swing runs from vout's lowest level in the light run to its quiescent dark level
    before the burst. Returns (ns, problem); a vout that stays below the middle through the
    whole dark chip gives the chip's length and a problem.
    """
    time_ns, vout = waveform["time_ns"], waveform["v(vout)"]
    dark_level = quiet_mean(waveform, "v(vout)", burst_ns)
    light = (time_ns >= start_ns) & (time_ns <= dark_ns)
    light_level = float(np.min(vout[light]))
    if dark_level - light_level < MIN_SWING_V:
        raise DroopError(f"vout swings {1e3 * (dark_level - light_level):.1f} mV down in the "
                         "light run, too little to take a recovery from")
    middle = (dark_level + light_level) / 2

    if np.interp(dark_ns, time_ns, vout) >= middle:
        raise DroopError("vout is above the middle of its swing when the light run ends")
    for time, direction in crossings(time_ns, vout, middle):
        if time > dark_ns and direction == RISE:
            if time >= end_ns:
                break
            return time - dark_ns, ""
    return end_ns - dark_ns, "vout stays below the middle of its swing through the first dark chip"


def measure(waveform, vtia3_op):
    start_ns, dark_ns, end_ns, light_end_ns = first_dark_chip(waveform)
    burst_ns = burst_start(waveform)
    check_coverage(waveform, burst_ns - QUIET_NS, light_end_ns + CHIP_NS,
                   "the burst, the first dark chip and the light chip after it")

    lowest, sag = vtia3_droop(waveform, burst_ns, end_ns)
    # the loop is only the drooped one if its operating point holds vtia3 at this level
    if abs(vtia3_op - lowest) > HOLD_TOLERANCE_V:
        raise DroopError(f"the loop's operating point has vtia3 at {vtia3_op:.4f} V, not at the "
                         f"burst's lowest {lowest:.4f} V")

    problems = []
    width, problem = dark_pulse(waveform, dark_ns, light_end_ns)
    if problem:
        pwd_pct = math.nan
        problems.append(f"first dark chip not measurable, {problem}, so no first_dark_pwd")
    else:
        pwd_pct = abs(width - (end_ns - dark_ns)) / CHIP_NS * 100
    recovery_ns, problem = recovery(waveform, start_ns, dark_ns, end_ns, burst_ns)
    if problem:
        recovery_ns = math.nan
        problems.append(f"{problem}, so no recovery_ns")

    figures = {
        "vtia3_min_v": lowest,
        "vtia3_sag_mv": 1e3 * sag,
        "first_dark_width_ns": width,
        "first_dark_pwd": pwd_pct,
        "recovery_ns": recovery_ns,
    }
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.droop",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding droop.txt, hold.txt, loop.txt and balance.txt "
                             "(default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("droop: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    folder = Path(arguments.dir)

    try:
        frequency, ratio = loop.read_loop(folder / "loop.txt")
        balance_mv = loop.read_balance(folder / "balance.txt")
        waveform = read_waveform(folder / WAVEFORM_NAME)
        figures, problems = measure(waveform, read_hold(folder / HOLD_NAME))
    except (loop.LoopError, DroopError) as error:
        print(f"droop: error: {error}", file=sys.stderr)
        return 1

    # No balance limit here: the frozen canceller leaves vout off vstar by design, as in the dark chip.
    pm_deg, crossover_hz, gain_lf_db = loop.margin(frequency, ratio)
    for problem in problems:
        print(f"droop: {problem}", file=sys.stderr)

    print(f"pm_deg = {pm_deg:.6g}")
    print(f"crossover_hz = {crossover_hz:.6g}")
    print(f"gain_lf_db = {gain_lf_db:.6g}")
    print(f"balance_mv = {balance_mv:.6g}")
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
