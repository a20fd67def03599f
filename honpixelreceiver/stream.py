"""Stream bench: the reception packet after a long 1 uA stream, at several stream lengths and gaps.

A packet sent after a long stream starts from the state that the stream leaves: the canceller
on the chips' mean and the offset trim walked by their duty error, which the dark gap before the
packet then partly undoes. The bench runs the stream once, in ngspice's shared library, and
pauses it 0.1 us before each stream length ends. There the process forks once for each gap: the
copy turns the stream's next block and the other gaps' packets off (a pwl source's td moved a
second on), resumes the same integration through the gap and its packet, writes its tables and
ends. Then the stream itself goes on, with this length's packets off. A length's forks run side
by side, and beside the stream when it goes on, so for the last 75 us or so the bench runs up to
four single-threaded ngspice processes; its longest chain is the stream and one gap. The stream
of 1,500 bits (600 us) ends at 602 us, 3,000 bits at 1,202 us and 6,000 bits at 2,402 us.

For each stream length, with prefix "" at 1,500 bits, "long_" at 3,000 and "longest_" at 6,000,
it prints errors and pwd_pct, the worst over the length's gaps (the rows' figures), and for
each gap N in us errors_gapN, pwd_pct_gapN, latency_ns_gapN, and the offset trim against
post_tail_gate and the canceller's gate at the packet's start, trim_packet_mv_gapN and
vdc_packet_v_gapN. For the length it prints the same two at the stream's end, trim_stream_end_mv
and vdc_stream_end_v, and vout_gap_v, vout's mean from 2 to 18 us after the stream's end.

Run by signoff as a command bench: $SIGNOFF_ISIG and $SIGNOFF_IAMB set the chips' peak and the
ambient, and $SIGNOFF_LONGEST (bits, default 1500) the longest stream that is run.
"""

import ctypes
import math
import os
import re
import signal
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from honpixelreceiver import decode
from honpixelreceiver.model import ModelError
from honpixelreceiver.model import spice as model_spice
from honpixelreceiver.wrdata import read_table

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "stream" / "circuit.sp"
PATTERN = ROOT / "tests" / "cases" / "stream_pattern.txt"

STREAM_START_NS = 2000
BIT_NS = 400
FIRST_BITS = 1500


@dataclass(frozen=True)
class Length:
    bits: int
    prefix: str
    gaps_us: tuple
    next_block: str   # the source of the stream's next block, which its branches move out

    @property
    def end_ns(self):
        return STREAM_START_NS + self.bits * BIT_NS

    @property
    def further_ns(self):
        # how much later than after the first 1,500 bits its packets come
        return (self.bits - FIRST_BITS) * BIT_NS


LENGTHS = (Length(1500, "", (20, 30, 40), "vmore1"),
           Length(3000, "long_", (30, 35, 40), "vmore2"),
           Length(6000, "longest_", (30, 35, 40), ""))
DEFAULT_LONGEST = 1500

# the pause before a length's end, after its last chip's ramp has started
PAUSE_BEFORE_NS = 100
# a branch runs 33 us past its packet's start: the 32 us packet, its latency and half a chip
BRANCH_AFTER_PACKET_NS = 33000
# vout's mean in the gap, from 2 to 18 us after the stream's end (before the earliest packet)
GAP_WINDOW_NS = (2000, 18000)
# a td that moves a source out of the run: its chips start a second later
OFF_S = 1

SAVED = ("v(rxd)", "v(vdd)", "v(xdut.vout)", "v(xdut.vdc)", "v(xdut.xcore.xpost.trim)",
         "v(xdut.xcore.post_tail_gate)")
RXD_COLUMNS = ("v(rxd)", "v(vdd)")
STATE_COLUMNS = ("v(xdut.vout)", "v(xdut.vdc)", "trim_mv")
# as signoff runs the project's decks: one thread, the kit's expressions read as HSPICE's, no
# model parameter report; and wrdata tables with one time column and a header
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10",
            "set wr_singlescale", "set wr_vecnames")
CIRCUIT_FILE = "circuit.cir"


class StreamError(Exception):
    pass


def lengths_up_to(longest):
    chosen = [length for length in LENGTHS if length.bits <= longest]
    if not chosen or chosen[-1].bits != longest:
        raise StreamError(f"longest = {longest} bits: the stream lengths are "
                          f"{', '.join(str(length.bits) for length in LENGTHS)}")
    return chosen


def packet_name(length, gap_us):
    return f"xpacket_{length.bits}_{gap_us}"


def packet_source(length, gap_us):
    return f"@v.{packet_name(length, gap_us)}.vchips[td]"


def packet_start_ns(length, gap_us):
    return length.end_ns + gap_us * 1000


def branch_name(length, gap_us):
    return f"stream_{length.bits}_gap_{gap_us}"


def packet_lines(lengths, isig):
    return "\n".join(f"{packet_name(length, gap)} pd stream_packet isig={isig:g} "
                     f"td={_us(length.further_ns + gap * 1000)}"
                     for length in lengths for gap in length.gaps_us)


def stop_ns(lengths):
    last = lengths[-1]
    return packet_start_ns(last, max(last.gaps_us)) + BRANCH_AFTER_PACKET_NS


def circuit_text(header, netlist, isig, iamb, lengths):
    text = CIRCUIT.read_text()
    return text.format(header=header, netlist=netlist, root=ROOT, isig=f"{isig:g}", iamb=f"{iamb:g}",
                       packets=packet_lines(lengths, isig), stop=_us(stop_ns(lengths)))


def _us(time_ns):
    return f"{time_ns / 1000:.10g}u"


def _pause_at(time_ns):
    # one pause condition at a time: the one before is deleted
    return ["delete all", f"stop when time > {_us(time_ns)}"]


@dataclass(frozen=True)
class Step:
    fork: str          # the branch's name for a fork, "" for the stream's own process
    commands: tuple


def plan(lengths):
    """The ngspice commands of the stream and of each gap's fork, in the order they run."""
    first = lengths[0]
    steps = [Step("", SETTINGS + (f"source {CIRCUIT_FILE}", "save " + " ".join(SAVED))
                  + tuple(_pause_at(first.end_ns - PAUSE_BEFORE_NS)) + ("run",))]
    # ngspice 45 logs the pause that ends this run as "doAnalyses: Too many iterations without
    # convergence" and a pause in resume as "pause requested"; in the check recorded in Design
    # failures, Stream rows past CI's two hours, a fork from such a pause matched a run of its own
    for index, length in enumerate(lengths):
        for gap in length.gaps_us:
            name = branch_name(length, gap)
            commands = _pause_at(packet_start_ns(length, gap) + BRANCH_AFTER_PACKET_NS)
            if length.next_block:
                commands.append(f"alter @{length.next_block}[td]={OFF_S}")
            commands += [f"alter {packet_source(length, other)}={OFF_S}"
                         for other in length.gaps_us if other != gap]
            commands += ["resume",
                         "let trim_mv = 1000 * (v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate))",
                         f"wrdata {name}_rxd.txt " + " ".join(RXD_COLUMNS),
                         f"wrdata {name}_state.txt " + " ".join(STATE_COLUMNS)]
            steps.append(Step(name, tuple(commands)))
        if index + 1 < len(lengths):
            # the stream goes on, without this length's packets
            commands = _pause_at(lengths[index + 1].end_ns - PAUSE_BEFORE_NS)
            commands += [f"alter {packet_source(length, gap)}={OFF_S}" for gap in length.gaps_us]
            steps.append(Step("", tuple(commands + ["resume"])))
    return steps


ERROR = re.compile(r"\berror\b", re.I)
# prctl's option that signals a process when its parent ends (linux/prctl.h)
PR_SET_PDEATHSIG = 1
LIBC = ctypes.CDLL(None)


class Spice:
    """ngspice's shared library in this process, its output in a log file."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.errors = []
        try:
            self.library = ctypes.CDLL("libngspice.so")
        except OSError as failure:
            raise StreamError(f"cannot load ngspice's shared library: {failure}") from None
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # kept on self, so that they live as long as the library calls them
        self.callbacks = (text(self._line), text(lambda *_: 0), leave(self._exit), running(lambda *_: 0))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                  self.callbacks[3], None)

    def _line(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        if ERROR.search(line):
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.errors.append(f"ngspice asked to exit with status {status}")
        return 0

    def run(self, commands):
        for command in commands:
            self.log.write(f"> {command}\n")
            if self.library.ngSpice_Command(command.encode()) != 0:
                self.errors.append(f"{command}: ngspice refused it")
            self.log.flush()
            if self.errors:
                raise StreamError("; ".join(self.errors[:5]))

    def fork(self, log_path, commands):
        """Start the commands in a copy of this process, which then ends; the copy's id and log."""
        self.log.flush()
        parent = os.getpid()
        child = os.fork()
        if child == 0:
            code = 0
            try:
                # the copy ends with the stream's process, however that ends (a time-out, say)
                LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
                if os.getppid() != parent:
                    raise StreamError("the stream's process ended as the fork started")
                self.log = open(log_path, "w")
                self.run(commands)
            except BaseException as failure:  # the copy must end here, whatever happens
                print(f"stream: error: {failure}", file=sys.stderr)
                code = 1
            finally:
                self.log.flush()
                os._exit(code)
        return child, log_path


def wait(children):
    """Wait for every fork; StreamError naming those that failed."""
    failed = []
    for child, log_path in children:
        _, status = os.waitpid(child, 0)
        if status != 0:
            failed.append(f"the fork that ran {log_path.name[:-len('.log')]} failed: see {log_path}")
    if failed:
        raise StreamError("; ".join(failed))


def simulate(folder, lengths):
    """Run the plan in folder: the stream's log and each fork's log and tables land there."""
    spice = Spice(folder / "stream.log")
    # a fork still running when the stream fails ends with this process
    children = []
    for step in plan(lengths):
        if step.fork:
            children.append(spice.fork(folder / f"{step.fork}.log", step.commands))
        else:
            spice.run(step.commands)
    wait(children)


@dataclass
class Branch:
    gap_us: int
    result: decode.Measurement
    trim_packet_mv: float
    vdc_packet_v: float


def read_state(path):
    table = read_table(path, ("time",) + STATE_COLUMNS, StreamError, what="state table")
    return table[:, 0] * 1e9, table[:, 1], table[:, 2], table[:, 3]


def value_at(time_ns, values, at_ns, path):
    if not time_ns[0] <= at_ns <= time_ns[-1]:
        raise StreamError(f"{path} runs from {time_ns[0]:.0f} to {time_ns[-1]:.0f} ns, "
                          f"so it has no value at {at_ns:.0f} ns")
    return float(np.interp(at_ns, time_ns, values))


def mean_over(time_ns, values, start_ns, end_ns, path):
    value_at(time_ns, values, start_ns, path)
    value_at(time_ns, values, end_ns, path)
    inside = (time_ns > start_ns) & (time_ns < end_ns)
    times = np.concatenate(([start_ns], time_ns[inside], [end_ns]))
    points = np.interp(times, time_ns, values)
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(times)) / (end_ns - start_ns))


def packet_pattern(length, gap_us):
    pattern = decode.read_pattern(PATTERN)
    pattern.t0_ns += length.further_ns + gap_us * 1000
    return pattern


def read_branch(folder, length, gap_us):
    name = branch_name(length, gap_us)
    result = decode.decode(packet_pattern(length, gap_us), decode.read_waveform(folder / f"{name}_rxd.txt"))
    path = folder / f"{name}_state.txt"
    time_ns, _, vdc, trim = read_state(path)
    start = packet_start_ns(length, gap_us)
    return Branch(gap_us, result, value_at(time_ns, trim, start, path), value_at(time_ns, vdc, start, path))


def stream_end(folder, length):
    """The trim and the canceller at the stream's end, and vout's mean in the gap, from its first branch."""
    path = folder / f"{branch_name(length, length.gaps_us[0])}_state.txt"
    time_ns, vout, vdc, trim = read_state(path)
    end = length.end_ns
    gap_vout = mean_over(time_ns, vout, end + GAP_WINDOW_NS[0], end + GAP_WINDOW_NS[1], path)
    return value_at(time_ns, trim, end, path), value_at(time_ns, vdc, end, path), gap_vout


def figures(folder, length):
    """The printed lines of one stream length; StreamError if any packet can't be read."""
    branches = [read_branch(folder, length, gap) for gap in length.gaps_us]
    trim_end, vdc_end, gap_vout = stream_end(folder, length)
    p = length.prefix
    lines = []
    for branch in branches:
        suffix = f"_gap{branch.gap_us}"
        lines.append(f"{p}errors{suffix} = {branch.result.errors}")
        if not branch.result.pwd_problem:
            lines.append(f"{p}pwd_pct{suffix} = {branch.result.pwd_pct:.2f}")
        lines += [f"{p}latency_ns{suffix} = {branch.result.latency_ns:.2f}",
                  f"{p}trim_packet_mv{suffix} = {branch.trim_packet_mv:.1f}",
                  f"{p}vdc_packet_v{suffix} = {branch.vdc_packet_v:.4f}"]
    lines += [f"{p}trim_stream_end_mv = {trim_end:.1f}", f"{p}vdc_stream_end_v = {vdc_end:.4f}",
              f"{p}vout_gap_v = {gap_vout:.4f}",
              f"{p}errors = {max(branch.result.errors for branch in branches)}"]
    problems = [f"gap {branch.gap_us} us: {branch.result.pwd_problem}" for branch in branches
                if branch.result.pwd_problem]
    if problems:
        # the worst is not known, so it is not printed, and the rows on it fail
        print(f"stream: pulse width not measurable at {length.bits} bits, {'; '.join(problems)}, "
              f"so no {p}pwd_pct", file=sys.stderr)
    else:
        lines.append(f"{p}pwd_pct = {max(branch.result.pwd_pct for branch in branches):.2f}")
    return lines


def _number(name, default=None):
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise StreamError(f"{name} is not set: run as a signoff command bench")
        return default
    try:
        value = float(text)
    except ValueError:
        raise StreamError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise StreamError(f"{name} = {text} is out of range")
    return value


def main():
    try:
        # the header, cells and folder that signoff gives a command bench, as the model bench reads them
        given = model_spice.environment()
        header, netlist, folder = given["header"], given["netlist"], given["folder"]
        isig, iamb = _number("SIGNOFF_ISIG"), _number("SIGNOFF_IAMB")
        longest = _number("SIGNOFF_LONGEST", DEFAULT_LONGEST)
        if longest != int(longest):
            raise StreamError(f"SIGNOFF_LONGEST = {longest} is not a whole number of bits")
        lengths = lengths_up_to(int(longest))
        (folder / CIRCUIT_FILE).write_text(circuit_text(header, netlist, isig, iamb, lengths))
        # ngspice writes its tables into the working folder
        os.chdir(folder)
        simulate(folder, lengths)
        lines = [line for length in lengths for line in figures(folder, length)]
    except (StreamError, decode.DecodeError, ModelError) as error:
        print(f"stream: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    # a length without its worst width is a measurement that failed
    return 0 if all(any(line.startswith(f"{length.prefix}pwd_pct =") for line in lines)
                    for length in lengths) else 1


if __name__ == "__main__":
    sys.exit(main())
