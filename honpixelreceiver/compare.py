"""Chip error rate of the whole pixel in a long transient with noise at pd shaped from .noise."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from honpixelreceiver import chip_errors, shaped_noise
from honpixelreceiver.chip_errors import ChipErrorsError, Stream
from honpixelreceiver.model.bench import comparator_power
from honpixelreceiver.shaped_noise import ShapedNoiseError
from honpixelreceiver.wrdata import read_value

ROOT = Path(__file__).resolve().parent.parent

CHIP_NS = 200.0
EDGE_NS = 5.0
T0_NS = 2000.0
TAIL_NS = 600.0
SEED = 1

# The post amplifier's average and the canceller leave a few ns of skew on rxd until about
# 10 us, so the preamble runs 24 bits, 8 more than the reception bench's.
PREAMBLE_BITS = 24

# The series is drawn on a 2 ns grid and ngspice draws straight lines between the points,
# so the series carries a 1/sinc^2 boost and the transient steps at most 1 ns.
NOISE_STEP = 2e-9
NOISE_FADE = 250
MAX_STEP_NS = 1.0

# Above about 30 MHz the transimpedance has fallen, and the input-referred density only
# mirrors the falling gain of the later stages: it reaches microamperes rms, which no device
# of the pixel makes at pd, and it drives the TIA and the post amplifier out of their linear
# range, so that their mixing products raise the noise in band. The band therefore stops at
# 30 MHz, and the table must show that at least 99% of the noise that the comparator follows
# (the noise at the decision through the comparator's pole) lies below that.
NOISE_HIGH = 30e6
MIN_OUTPUT_SHARE = 0.99
BALANCE_LIMIT_MV = 50.0
REPORT_BAND = (100e3, 5e6)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FAILURE = re.compile(r"\b(error|fatal|aborted|timestep too small)\b", re.IGNORECASE)


class CompareError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    stream: Stream
    deck: str
    count: chip_errors.Count = None


@dataclass
class Result:
    errors: int
    chips: int
    light_errors: int
    dark_errors: int
    latency_ns: float
    decision_noise_na: float
    injected_rms_na: float

    @property
    def rate(self):
        return self.errors / self.chips


# Decks

def includes(header, netlist):
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT / "circuits" / "pixel.spice"}"'])


def noise_deck(header, netlist):
    return f"""honpixelreceiver model comparison: input noise density at pd for the noise at the decision
{includes(header, netlist)}

vdd vdd 0 {{vdd}}
iref vdd ibias 1u

* photodiode and the signal source that the noise is referred to
cpd pd 0 2p
isig 0 pd dc 0 ac 1

xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* offset loop held
* Under the free loop the operating point leaves the comparator balanced, and a small-signal
* analysis through that balance sees gains that no decided comparator has. The trim is
* held 5 mV above the value that it settles to, which decides the comparator while leaving
* the post amplifier's gain, which the model reads, as it is at the balance.
rhold xdut.xcore.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.xcore.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

* KLU cannot run .noise
.option sparse

.control
optran 1 1 1 100n 2m 0
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + 5m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(xdut.vout) - v(xdut.xcore.vstar))
echo "balance_mv $&balance_mv" > balance.txt

* the post amplifier's differential output, which the comparator decides on
noise v(xdut.xcore.outp, xdut.xcore.outn) isig dec 20 1k 200meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata density.txt inoise_spectrum
wrdata output.txt onoise_spectrum
.endc
.end
"""


def transient_deck(header, netlist, signal_a, end_ns, job):
    return f"""honpixelreceiver model comparison: whole pixel with seeded chips and shaped noise at pd, run {job}
{includes(header, netlist)}
.include "chips.inc"
.param isig={signal_a:g}

vdd vdd 0 {{vdd}}
iref vdd ibias 1u

* photodiode: 2 pF, zero ambient, signal chips with 5 ns edges, noise in nA from a file
cpd pd 0 2p
gsig 0 pd chips 0 {{isig}}
anoise %v([noise]) noisefile
.model noisefile filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
gnoise 0 pd noise 0 1n

xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

.control
save v(rxd) v(vdd)
tran 1n {end_ns:g}n 0 {MAX_STEP_NS:g}n
set wr_singlescale
set wr_vecnames
wrdata rxd.txt v(rxd) v(vdd)
.endc
.end
"""


# Chips

def manchester(bits):
    chips = []
    for bit in bits:
        chips += [1, 0] if bit else [0, 1]
    return chips


def chip_stream(judged, seed, job):
    # Manchester is balanced bit by bit, and the alternating preamble lets the average settle
    generator = np.random.default_rng([seed, job, 0])
    payload = generator.integers(0, 2, judged // 2).tolist()
    chips = manchester([1, 0] * (PREAMBLE_BITS // 2) + payload)
    return Stream(T0_NS, CHIP_NS, EDGE_NS, 2 * PREAMBLE_BITS, chips)


def chips_source(stream):
    points = [(0.0, 0)]
    level = 0
    for index, chip in enumerate(stream.chips + [0]):
        if chip != level:
            start = stream.t0_ns + index * stream.chip_ns
            points += [(start, level), (start + stream.edge_ns, chip)]
            level = chip
    lines = ["* Chip stream, 0 V dark and 1 V light, each ramp starting on its chip boundary",
             "vchips chips 0 pwl("]
    for first in range(0, len(points), 4):
        lines.append("+ " + "  ".join(f"{t:g}n {v}" for t, v in points[first:first + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def end_time_ns(stream):
    return stream.light_at(len(stream.chips)) + TAIL_NS


# ngspice

def run_ngspice(folder, deck, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if status != 0:
        raise CompareError(f"ngspice exited with status {status} in {folder} (see run.log)")
    if failures:
        raise CompareError(f"ngspice reported '{failures[0]}' in {folder / 'run.log'}")
    for name in outputs:
        if not (folder / name).is_file():
            raise CompareError(f"ngspice wrote no {name} in {folder} (see run.log)")


# Steps

def noise_density(folder, header, netlist, comparator_tau_ns):
    run_ngspice(folder, noise_deck(header, netlist), ["density.txt", "output.txt", "balance.txt"])

    balance = read_value(folder / "balance.txt", "balance_mv", CompareError)
    if abs(balance) > BALANCE_LIMIT_MV:
        raise CompareError(f"the noise deck's operating point is {balance:.1f} mV off balance, "
                           "so its density is not the receiver's")

    frequency, density = shaped_noise.read_density(folder / "density.txt")
    check_band(*shaped_noise.read_density(folder / "output.txt", "onoise_spectrum"), comparator_tau_ns)
    return frequency, density


def check_band(frequency, output, tau_ns, high=NOISE_HIGH):
    if not tau_ns > 0:
        raise CompareError("the comparator's time constant must be positive")
    followed = np.asarray(output) * comparator_power(frequency, tau_ns)
    share = (shaped_noise.band_power(frequency, followed, frequency[0], high)
             / shaped_noise.band_power(frequency, followed, frequency[0], frequency[-1]))
    if share < MIN_OUTPUT_SHARE:
        raise CompareError(f"only {share:.1%} of the noise that the comparator follows lies below "
                           f"{high / 1e6:g} MHz, so the shaped band would miss part of it")
    return share


def prepare_run(folder, header, netlist, signal_a, judged, seed, job, frequency, density):
    folder.mkdir(parents=True, exist_ok=True)
    stream = chip_stream(judged, seed, job)
    (folder / "chips.txt").write_text(chip_errors.stream_text(stream, "honpixelreceiver.compare"))
    (folder / "chips.inc").write_text(chips_source(stream))

    end_ns = end_time_ns(stream)
    count = int(math.ceil(end_ns * 1e-9 / NOISE_STEP)) + 1
    series = shaped_noise.shaped_series(frequency, density, NOISE_STEP, count, seed=[seed, job, 1],
                                        high=NOISE_HIGH, linear_hold=True)
    series = shaped_noise.fade_in(series, NOISE_FADE)
    shaped_noise.write_filesource(folder / "noise.txt", series, NOISE_STEP)
    deck = transient_deck(header, netlist, signal_a, end_ns, job)
    return Run(folder, stream, deck), float(np.sqrt(np.mean(series[NOISE_FADE:] ** 2)))


def simulate(run):
    run_ngspice(run.folder, run.deck, ["rxd.txt"])
    run.count = chip_errors.count_errors(run.stream, *chip_errors.read_rxd(run.folder / "rxd.txt"))
    return run


def transistor_rate(signal_a, comparator_tau_ns, chips=1600, seed=SEED, jobs=4, workdir=None,
                    header=None, netlist=None, parallel=None):
    """Chip errors of the whole pixel at a peak signal of signal_a, over at least chips chips.

    comparator_tau_ns is the comparator's pole, which the band of the shaped noise is judged by.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = workdir or os.environ.get("SIGNOFF_DIR")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", workdir)):
        if not value:
            raise CompareError(f"{name} is not set; run inside a signoff command bench")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CompareError(f"{path}: no such file")
    if signal_a <= 0 or chips < 2 or jobs < 1:
        raise CompareError("the signal, the chip count and the number of runs must be positive")
    workdir = Path(workdir)

    frequency, density = noise_density(workdir / "noise", header, netlist, comparator_tau_ns)

    # every run judges an even number of chips, whole bits
    judged = 2 * math.ceil(chips / jobs / 2)
    runs, injected = [], []
    for job in range(1, jobs + 1):
        run, rms = prepare_run(workdir / f"run{job}", header, netlist, signal_a, judged, seed, job,
                               frequency, density)
        runs.append(run)
        injected.append(rms)

    with ThreadPoolExecutor(max_workers=parallel or jobs) as pool:
        runs = list(pool.map(simulate, runs))

    counts = [run.count for run in runs]
    low, high = REPORT_BAND
    return Result(
        errors=sum(count.errors for count in counts),
        chips=sum(count.judged for count in counts),
        light_errors=sum(count.light_errors for count in counts),
        dark_errors=sum(count.dark_errors for count in counts),
        latency_ns=float(np.mean([count.latency_ns for count in counts])),
        decision_noise_na=1e9 * math.sqrt(shaped_noise.band_power(frequency, density, low, high)),
        injected_rms_na=1e9 * float(np.sqrt(np.mean(np.square(injected)))),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.compare", description=__doc__)
    parser.add_argument("--signal", type=float, required=True, help="peak signal current in A")
    parser.add_argument("--comparator-tau-ns", type=float, required=True,
                        help="the comparator's pole as the model bench prints it (comparator_tau_ns)")
    parser.add_argument("--chips", type=int, default=1600, help="chips to judge in all (default 1600)")
    parser.add_argument("--jobs", type=int, default=4, help="transient runs to split them over (default 4)")
    parser.add_argument("--parallel", type=int, help="runs at a time (default: all of them)")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of chips and noise (default {SEED})")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        result = transistor_rate(arguments.signal, arguments.comparator_tau_ns, arguments.chips,
                                 arguments.seed, arguments.jobs, parallel=arguments.parallel)
    except (CompareError, ShapedNoiseError, ChipErrorsError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"errors = {result.errors}")
    print(f"chips = {result.chips}")
    print(f"transistor_rate = {result.rate:.4g}")
    print(f"light_errors = {result.light_errors}")
    print(f"dark_errors = {result.dark_errors}")
    print(f"latency_ns = {result.latency_ns:.1f}")
    print(f"decision_noise_na = {result.decision_noise_na:.3f}")
    print(f"injected_rms_na = {result.injected_rms_na:.1f}")
    print(f"compare: {arguments.jobs} transient runs and the noise deck took "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
