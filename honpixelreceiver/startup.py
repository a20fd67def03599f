"""Settling of the pixel's rails, vfb, vdc and offset trim after power-up, from the start-up bench.

The bench leaves startup.txt (ngspice wrdata: time, vdd, the four nodes, the trim and
post_tail_gate) and finals.txt (each node's value in the operating point at full supply) in its
run folder. A node
has settled once it stays within 1% of its final value or 5 mV, whichever is larger, and
settle_us is the latest such time after vdd reaches 90%, in us. trim_settle_us is the same
for the post amplifier's trim, taken against post_tail_gate, within TRIM_BAND of its final value. A node that has not settled
by the end of the run has no settling time, so the post then prints no figure and says why.
Every row on the run then reads not measured, the trim's too, since signoff drops the whole run.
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
# The trim sink's gate is the trim and the fixed sink's is post_tail_gate, and the trim
# capacitor ties the two, so the offset follows their difference. rxd's rising edges kick
# post_tail_gate (6.5 mV for about 200 ns at fs, 1.62 V, 125 C), and the trim follows: that
# moves both sinks and stage B's tail alike, and is no offset.
TRIM_BASE = "v(xdut.xcore.post_tail_gate)"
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
    names = ["time", SUPPLY, *NODES.values(), TRIM, TRIM_BASE]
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
    missing = {"vdd", "trim", "trim_base", *NODES} - set(finals)
    if missing:
        raise StartupError(f"{path}: no final value for {', '.join(sorted(missing))}")
    return finals


class NotSettled(Exception):
    pass


def settle_time(time, node, final, start, supply, sink_gate=False, name="node"):
    """Seconds from start until node last leaves its band. Raises NotSettled with the reason."""
    band = max(BAND_SHARE * abs(final), BAND_FLOOR)
    if final > supply - RAIL_MARGIN or (not sink_gate and final < LOW_RAIL):
        raise NotSettled(f"{name} has its final value at {final:.3f} V, against a rail")
    outside = np.abs(node - final) > band
    if sink_gate and final <= SINK_OFF:
        outside &= node > SINK_OFF
    if outside[-1]:
        raise NotSettled(f"{name} ends {1e3 * abs(node[-1] - final):.1f} mV from its final {final:.3f} V")
    late = time >= time[-1] - LATE_WINDOW
    drift = node[late].max() - node[late].min()
    if drift > band / 2 and not (sink_gate and final <= SINK_OFF):
        raise NotSettled(f"{name} still moves {1e3 * drift:.1f} mV in the last {LATE_WINDOW * 1e6:g} us")
    if not outside.any():
        return 0.0
    return max(time[np.nonzero(outside)[0][-1]] - start, 0.0)


def trim_settle_time(time, trim, base, final, final_base, start, supply):
    """Seconds from start until the trim, against its base, last leaves its band.

    Raises NotSettled with the reason. The trim walks to and fro in the dark, so unlike
    settle_time there is no drift test.
    """
    if not LOW_RAIL < final < supply - RAIL_MARGIN:
        raise NotSettled(f"the trim has its final value at {final:.3f} V, against a rail")
    error = (trim - base) - (final - final_base)
    outside = np.abs(error) > TRIM_BAND
    if outside[-1]:
        raise NotSettled(f"the trim ends {1e3 * abs(error[-1]):.1f} mV from its final "
                         f"{1e3 * (final - final_base):.1f} mV against post_tail_gate")
    if not outside.any():
        return 0.0
    return max(time[np.nonzero(outside)[0][-1]] - start, 0.0)


def settle(waves, finals):
    """The settling figures in us, and for each figure that is not measured, the reasons."""
    time = waves["time"]
    supply = finals["vdd"]
    powered = np.nonzero(waves[SUPPLY] >= 0.9 * supply)[0]
    if len(powered) == 0:
        reason = [f"vdd never reaches 90% of its final {supply:.3f} V"]
        names = ["t90_us", *(f"settle_{name}_us" for name in NODES), "settle_us", "trim_settle_us"]
        return {}, {name: reason for name in names}

    start = time[powered[0]]
    figures, missing = {"t90_us": start * 1e6}, {}
    for name, column in NODES.items():
        try:
            seconds = settle_time(time, waves[column], finals[name], start, supply,
                                  sink_gate=name == "vdc", name=name)
            figures[f"settle_{name}_us"] = seconds * 1e6
        except NotSettled as reason:
            missing[f"settle_{name}_us"] = [str(reason)]
    unsettled = [reason for name in NODES for reason in missing.get(f"settle_{name}_us", [])]
    if unsettled:
        missing["settle_us"] = unsettled
    else:
        figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in NODES)
    try:
        figures["trim_settle_us"] = trim_settle_time(time, waves[TRIM], waves[TRIM_BASE], finals["trim"],
                                                     finals["trim_base"], start, supply) * 1e6
    except NotSettled as reason:
        missing["trim_settle_us"] = [str(reason)]
    return figures, missing


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def explain(missing, end_s):
    """One line that names each summary figure not measured and why, for the sign-off log."""
    groups = {}
    for name in ("t90_us", "settle_us", "trim_settle_us"):
        if name in missing:
            groups.setdefault(" and ".join(missing[name]), []).append(name)
    parts = [f"{listed(names)} {'is' if len(names) == 1 else 'are'} not measured because {reason}"
             for reason, names in groups.items()]
    return f"{'; '.join(parts)} (the run ends at {end_s * 1e6:.3g} us)"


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
    figures, missing = settle(waves, finals)

    # signoff takes the first line that names an error as the reason a row is not measured
    if missing:
        print(f"startup: error: {explain(missing, waves['time'][-1])}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
