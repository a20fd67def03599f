"""Settling of the pixel's rails, vfb, vdc and offset trim after power-up, from the start-up bench.

The bench leaves startup.txt (ngspice wrdata: time, vdd, the four nodes and the trim) and
finals.txt (each node's value in the operating point at full supply) in its run folder. A node
has settled once it stays within 1% of its final value or 5 mV, whichever is larger, and
settle_us is the latest such time after vdd reaches 90%, in us. trim_settle_us is the same
for the post amplifier's trim, within TRIM_BAND of its final value.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from honpixelreceiver.wrdata import read_table

NODES = {
    "vtia": "v(xdut.xcore.vtia)",
    "vtia3": "v(xdut.vtia3)",
    "vfb": "v(xdut.vfb)",
    "vdc": "v(xdut.vdc)",
}
SUPPLY = "v(vdd)"
TRIM = "v(xdut.xcore.xpost.trim)"
FAIL_US = 1000.0
BAND_SHARE = 0.01
BAND_FLOOR = 5e-3
LATE_WINDOW = 5e-6
RAIL_MARGIN = 0.05
LOW_RAIL = 0.1
# Below this gate drive the ambient sink carries under 0.2 nA at every corner (0.16 nA at
# ff_hot), which the input cannot tell from off, so vdc counts as settled there.
SINK_OFF = 0.2
# 6 mV of trim moves the threshold at the pair's gate by 1.2 mV at the trim's largest gain
# (0.20 of the pair's gm, ff_hot) and 0.9 mV at its smallest (0.15, ss_cold), against the
# +/-8 mV of a 40 nA signal there. In the dark the loop walks the trim about +/-5 mV across
# the hysteresis, so a tighter band would time that walk instead of the acquisition.
TRIM_BAND = 6e-3


class StartupError(Exception):
    pass


def read_waves(path):
    names = ["time", SUPPLY, *NODES.values(), TRIM]
    table = read_table(path, names, StartupError, what="waveforms", strictly_rising=True)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_finals(path):
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such file")
    finals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise StartupError(f"{path}:{number}: expected 'NAME VALUE'")
        try:
            finals[fields[0]] = float(fields[1])
        except ValueError:
            raise StartupError(f"{path}:{number}: not a number") from None
    missing = {"vdd", "trim", *NODES} - set(finals)
    if missing:
        raise StartupError(f"{path}: no final value for {', '.join(sorted(missing))}")
    return finals


def settle_time(time, node, final, start, supply, sink_gate=False):
    """Seconds from start until node last leaves its band, or None when it is not settled."""
    band = max(BAND_SHARE * abs(final), BAND_FLOOR)
    outside = np.abs(node - final) > band
    if sink_gate and final <= SINK_OFF:
        outside &= node > SINK_OFF
    late = time >= time[-1] - LATE_WINDOW
    drift = node[late].max() - node[late].min()
    stuck = final > supply - RAIL_MARGIN or (not sink_gate and final < LOW_RAIL)
    moving = drift > band / 2 and not (sink_gate and final <= SINK_OFF)
    if outside[-1] or stuck or moving:
        return None
    if not outside.any():
        return 0.0
    return max(time[np.nonzero(outside)[0][-1]] - start, 0.0)


def trim_settle_time(time, trim, final, start, supply):
    """Seconds from start until the trim last leaves its band, or None when it is not settled.

    The trim walks to and fro in the dark, so unlike settle_time there is no drift test.
    """
    if not LOW_RAIL < final < supply - RAIL_MARGIN:
        return None
    outside = np.abs(trim - final) > TRIM_BAND
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    return max(time[np.nonzero(outside)[0][-1]] - start, 0.0)


def settle(waves, finals):
    time = waves["time"]
    supply = finals["vdd"]
    powered = np.nonzero(waves[SUPPLY] >= 0.9 * supply)[0]
    figures = {}
    if len(powered) == 0:
        start = None
        figures["t90_us"] = FAIL_US
    else:
        start = time[powered[0]]
        figures["t90_us"] = start * 1e6
    for name, column in NODES.items():
        seconds = None
        if start is not None:
            seconds = settle_time(time, waves[column], finals[name], start, supply, sink_gate=name == "vdc")
        figures[f"settle_{name}_us"] = FAIL_US if seconds is None else seconds * 1e6
    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in NODES)
    seconds = None
    if start is not None:
        seconds = trim_settle_time(time, waves[TRIM], finals["trim"], start, supply)
    figures["trim_settle_us"] = FAIL_US if seconds is None else seconds * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding startup.txt and finals.txt (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("startup: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    folder = Path(arguments.dir)
    try:
        waves = read_waves(folder / "startup.txt")
        finals = read_finals(folder / "finals.txt")
    except StartupError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1
    for name, value in settle(waves, finals).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
