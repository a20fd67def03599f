"""Chip decisions: the pattern's margins from the step response, and error rates by the Q function."""

import math

import numpy as np

from honpixelreceiver.model import ModelError

CHIP_NS = 200.0
SAMPLE_AFTER_EDGE_NS = 100.0


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def manchester_chips(bits):
    """Two chips a bit, light first for a one."""
    return np.array([chip for bit in bits for chip in ((1, 0) if bit else (0, 1))])


def pattern_chips(count, seed=1):
    """A fixed-seed random Manchester stream and the runs that test it hardest."""
    rng = np.random.default_rng(seed)
    worst = [1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0]
    bits = list(rng.integers(0, 2, count)) + worst * 4
    return manchester_chips(bits)


def latency_ns(time_ns, step):
    """Time at which the step response first reaches half of its peak."""
    peak = np.max(np.abs(step))
    if peak <= 0:
        raise ModelError("the step response does not move")
    sign = 1 if np.max(step) >= -np.min(step) else -1
    above = np.nonzero(sign * step >= peak / 2)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError("the step response has no half-peak crossing after its start")
    index = above[0]
    t0, t1 = time_ns[index - 1], time_ns[index]
    v0, v1 = sign * step[index - 1], sign * step[index]
    return t0 + (peak / 2 - v0) * (t1 - t0) / (v1 - v0)


def chip_values(time_ns, step, chips, sample_ns):
    """The decision value at each chip's sample instant, by superposing the step response.

    step is the response to a unit rise starting at time 0; after its last point it is held.
    Chip k starts at k CHIP_NS and is sampled sample_ns later.
    """
    chips = np.asarray(chips, dtype=float)
    changes = np.diff(np.concatenate(([0.0], chips)))
    edges = np.nonzero(changes)[0]
    values = np.zeros(len(chips))
    for k in range(len(chips)):
        before = edges[edges <= k]
        delay = (k - before) * CHIP_NS + sample_ns
        values[k] = np.sum(changes[before] * np.interp(delay, time_ns, step))
    return values


def margins(time_ns, step, chips, sample_ns):
    """Each chip's value on its own side of the decision, per unit of the signal's peak.

    A chip lit at the signal's peak reads +1/2 on an ideal channel, and a dark one -1/2 about
    the average, so an ideal margin is 1/2.
    """
    values = chip_values(time_ns, step, chips, sample_ns)
    sides = np.where(np.asarray(chips) > 0, 1.0, -1.0)
    settle = int(40_000 / CHIP_NS)  # the average and the canceller settle first
    if len(chips) <= settle + 100:
        raise ModelError("the pattern is too short to settle")
    return (sides * values)[settle:], np.asarray(chips)[settle:]


def chip_error_rate(margin, sigma, offset, hysteresis, chips):
    """Mean chip error rate of a pattern at the input, every quantity in amperes.

    A chip that follows a chip of the other kind must cross the threshold past half the
    hysteresis; one that repeats its neighbour has the comparator already on its side.
    offset is positive towards light: it takes from light chips and gives to dark ones.
    """
    if sigma <= 0:
        raise ModelError("noise of zero or less")
    chips = np.asarray(chips)
    sides = np.where(chips > 0, 1.0, -1.0)
    changed = np.concatenate(([True], chips[1:] != chips[:-1]))
    hysteresis_term = np.where(changed, hysteresis / 2, -hysteresis / 2)
    net = np.asarray(margin) - sides * offset - hysteresis_term
    return float(np.mean([q_function(value / sigma) for value in net]))


def worst_chip_error(signal, loss, compression, sigma, offset, hysteresis):
    """Error rate of the weakest chip: half the signal, compressed, less loss, offset and hysteresis."""
    margin = signal / 2 * (1 - loss) * compression - abs(offset) - hysteresis / 2
    return q_function(margin / sigma)


def bit_error(chip_error):
    """A bit is lost when either of its chips is."""
    return chip_error * (2 - chip_error)


def solve_signal(rate_of, target, low=1e-9, high=1e-5):
    """The signal at which rate_of(signal) falls to target, by bisection on a log scale."""
    if rate_of(high) > target:
        raise ModelError(f"the rate stays above {target:g} up to {high:g} A")
    if rate_of(low) < target:
        raise ModelError(f"the rate is below {target:g} already at {low:g} A")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rate_of(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
