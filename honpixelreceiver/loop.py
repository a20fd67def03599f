"""Phase margin of a feedback loop from the return ratio that a stability bench writes.

The bench leaves loop.txt (ngspice wrdata: frequency, real and imaginary part of the return
ratio T) and balance.txt (its operating point's distance from balance, in mV) in its run
folder. We take every unity crossing of |T|, keep the worst margin, and print pm_deg,
crossover_hz, gain_lf_db and balance_mv. A loop with no margin to read prints no figure and
says why.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from honpixelreceiver.wrdata import read_table, read_value

BALANCE_LIMIT_MV = 50.0


class LoopError(Exception):
    pass


class NoMargin(Exception):
    pass


def read_loop(path):
    table = read_table(path, ["frequency", "tre", "tim"], LoopError, what="return ratio", strictly_rising=True)
    frequency = table[:, 0]
    if np.any(frequency <= 0):
        raise LoopError(f"{path}: frequencies are not positive")
    return frequency, table[:, 1] + 1j * table[:, 2]


def read_balance(path):
    return read_value(path, "balance_mv", LoopError)


def wrap_degrees(angle):
    """Fold into (-180, 180]."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def margin(frequency, ratio):
    """Worst phase margin over every unity crossing, its frequency, and the first point's gain.

    The margin is the distance of T's phase from -180 degrees, read on the wrapped phase,
    because an opened loop can hold a right-half-plane pair that turns the unwrapped phase by
    a whole turn. A loop that is positive feedback at the lowest frequency, or whose |T| never
    crosses unity, has no margin and raises NoMargin.
    """
    gain_db = 20.0 * np.log10(np.abs(ratio))
    phase = np.degrees(np.angle(ratio))
    if ratio[0].real <= 0:
        raise NoMargin(f"T is not negative feedback at {frequency[0]:.3g} Hz (T = {ratio[0].real:.3g} "
                       f"{'+' if ratio[0].imag >= 0 else '-'} {abs(ratio[0].imag):.3g}j)")
    worst, worst_frequency = None, 0.0
    for k in range(1, len(frequency)):
        below, above = gain_db[k - 1], gain_db[k]
        if below * above > 0 or below == above:
            continue
        share = below / (below - above)
        step = wrap_degrees(phase[k] - phase[k - 1])
        angle = wrap_degrees(phase[k - 1] + share * step)
        candidate = 180.0 - abs(angle)
        if worst is None or candidate < worst:
            worst = candidate
            worst_frequency = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    if worst is None:
        raise NoMargin(f"|T| never crosses unity from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                       f"({gain_db.min():.1f} to {gain_db.max():.1f} dB)")
    return worst, worst_frequency, gain_db[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding loop.txt and balance.txt (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("loop: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    folder = Path(arguments.dir)
    try:
        frequency, ratio = read_loop(folder / "loop.txt")
        balance_mv = read_balance(folder / "balance.txt")
    except LoopError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1

    # an operating point off balance is not the loop the row asks about, so it gives no figure
    if abs(balance_mv) > BALANCE_LIMIT_MV:
        print(f"loop: error: operating point {balance_mv:.1f} mV off balance, so no margin is read",
              file=sys.stderr)
        return 1

    try:
        pm_deg, crossover_hz, gain_lf_db = margin(frequency, ratio)
    except NoMargin as reason:
        print(f"loop: error: {reason}, so no margin is read", file=sys.stderr)
        return 1

    print(f"pm_deg = {pm_deg:.6g}")
    print(f"crossover_hz = {crossover_hz:.6g}")
    print(f"gain_lf_db = {gain_lf_db:.6g}")
    print(f"balance_mv = {balance_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
