"""Tests of the stream bench's driver: its ngspice script, its circuit and its figures from synthetic branches."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import decode, stream  # noqa: E402

TWO_LENGTHS = stream.lengths_up_to(3000)


# Plan and script

def test_lengths():
    # the stream rows' runs stop after 1,500 bits, and make stream-length goes on to 6,000
    assert [length.bits for length in stream.lengths_up_to(stream.DEFAULT_LONGEST)] == [1500]
    assert [length.bits for length in TWO_LENGTHS] == [1500, 3000]
    assert [length.bits for length in stream.lengths_up_to(6000)] == [1500, 3000, 6000]
    assert [length.end_ns for length in stream.LENGTHS] == [602000, 1202000, 2402000]
    with pytest.raises(stream.StreamError, match="the stream lengths are 1500, 3000, 6000"):
        stream.lengths_up_to(2000)


def test_packets_follow_each_length_by_its_gap():
    lines = stream.packet_lines(TWO_LENGTHS, 1e-6).splitlines()
    assert lines == ["xpacket_1500_20 pd stream_packet isig=1e-06 td=20u",
                     "xpacket_1500_30 pd stream_packet isig=1e-06 td=30u",
                     "xpacket_1500_40 pd stream_packet isig=1e-06 td=40u",
                     "xpacket_3000_30 pd stream_packet isig=1e-06 td=630u",
                     "xpacket_3000_35 pd stream_packet isig=1e-06 td=635u",
                     "xpacket_3000_40 pd stream_packet isig=1e-06 td=640u"]


def test_the_stream_runs_once_and_each_gap_in_a_fork():
    steps = stream.plan(TWO_LENGTHS)
    assert [step.fork for step in steps] == ["", "stream_1500_gap_20", "stream_1500_gap_30", "stream_1500_gap_40",
                                             "", "stream_3000_gap_30", "stream_3000_gap_35", "stream_3000_gap_40"]
    first = steps[0].commands
    assert first.index("source circuit.cir") < first.index("stop when time > 601.9u") < first.index("run")
    assert sum(step.commands.count("run") for step in steps) == 1
    stops = [command for step in steps[1:] for command in step.commands if command.startswith("stop when")]
    assert stops == [f"stop when time > {time}" for time in
                     ("655u", "665u", "675u", "1201.9u", "1265u", "1270u", "1275u")]
    for step in steps[1:]:
        # one pause at a time, set before the run goes on
        assert step.commands[0] == "delete all" and step.commands.count("resume") == 1
        assert step.commands.index("resume") > step.commands.index(next(
            command for command in step.commands if command.startswith("stop when")))


def test_a_fork_moves_the_next_block_and_the_other_packets_out():
    steps = stream.plan(TWO_LENGTHS)
    moved = [[command[len("alter "):-len("=1")] for command in step.commands if command.startswith("alter ")]
             for step in steps]
    assert moved[1] == ["@vmore1[td]", "@v.xpacket_1500_30.vchips[td]", "@v.xpacket_1500_40.vchips[td]"]
    assert moved[3] == ["@vmore1[td]", "@v.xpacket_1500_20.vchips[td]", "@v.xpacket_1500_30.vchips[td]"]
    # the stream goes on with its next block and without the first length's packets
    assert moved[4] == [f"@v.xpacket_1500_{gap}.vchips[td]" for gap in (20, 30, 40)]
    assert moved[5] == ["@vmore2[td]", "@v.xpacket_3000_35.vchips[td]", "@v.xpacket_3000_40.vchips[td]"]
    for step in steps[1:]:
        assert all(command.startswith("alter ") and command.endswith("=1") for command in step.commands
                   if "alter" in command)


def test_each_fork_writes_its_tables():
    for step in stream.plan(TWO_LENGTHS):
        if step.fork:
            assert f"wrdata {step.fork}_rxd.txt v(rxd) v(vdd)" in step.commands
            assert f"wrdata {step.fork}_state.txt v(xdut.vout) v(xdut.vdc) trim_mv" in step.commands
            assert step.commands.index("resume") < step.commands.index(f"wrdata {step.fork}_rxd.txt v(rxd) v(vdd)")


def test_the_longest_stream_is_the_last_length():
    steps = stream.plan(stream.lengths_up_to(6000))
    commands = [command for step in steps for command in step.commands]
    assert "stop when time > 2401.9u" in commands and "stop when time > 2475u" in commands
    assert [step.fork for step in steps][-3:] == [f"stream_6000_gap_{gap}" for gap in (30, 35, 40)]
    # nothing follows the 6,000 bits, so nothing is moved out but the other packets
    assert not any(command.startswith("alter @vmore") for command in steps[-1].commands)


def test_circuit_is_filled_in():
    text = stream.circuit_text("/h/header.spice", "/h/cells.spice", 1e-6, 5e-7, TWO_LENGTHS)
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert f".include {ROOT}/tests/cases/stream_chips.inc" in text
    assert "iamb 0 pd 5e-07" in text and "gstream 0 pd stream 0 1e-06" in text
    assert "vdd vdd 0 {vdd}" in text
    assert ".tran 1n 1275u 600u 1n" in text
    assert "xpacket_3000_40 pd stream_packet isig=1e-06 td=640u" in text
    assert not re.search(r"\{(header|netlist|root|isig|iamb|packets|stop)\}", text)


# Figures from synthetic branches

PATTERN = decode.read_pattern(stream.PATTERN)


def write_branch(folder, length, gap_us, latency_ns=150.0, skew_ns=0.0, trim_mv=-100.0, vdc=0.6,
                 vout=0.7, gap_ns=None):
    """rxd and state tables of a branch whose receiver repeats the packet's chips late by latency_ns.

    Rises come skew_ns / 2 late and falls skew_ns / 2 early. gap_ns places the packet, by default
    where the bench sends it.
    """
    start = length.end_ns - stream.PAUSE_BEFORE_NS
    t0 = PATTERN.t0_ns + length.further_ns + (gap_us * 1000 if gap_ns is None else gap_ns)
    levels = [0] + PATTERN.chips + [0]
    times, values = [start], [0.0]
    for boundary in range(len(levels) - 1):
        before, after = levels[boundary], levels[boundary + 1]
        if before != after:
            centre = t0 + boundary * PATTERN.chip_ns + PATTERN.edge_ns / 2 + latency_ns + \
                (skew_ns / 2 if after else -skew_ns / 2)
            times += [centre - 5, centre + 5]
            values += [before * 1.8, after * 1.8]
    end = stream.packet_start_ns(length, gap_us) + stream.BRANCH_AFTER_PACKET_NS
    times.append(end)
    values.append(values[-1])
    grid = np.arange(start, end, 1.0)
    rxd = np.interp(grid, times, values)
    name = stream.branch_name(length, gap_us)
    rows = "\n".join(f"{t * 1e-9:.12e} {v:.6e} 1.8" for t, v in zip(grid, rxd))
    (folder / f"{name}_rxd.txt").write_text("time v(rxd) v(vdd)\n" + rows + "\n")
    state_time = np.arange(start, end, 100.0)
    # the trim walks back by 1 mV/us from the stream's end
    trim = trim_mv + np.clip(state_time - length.end_ns, 0, None) / 1000
    rows = "\n".join(f"{t * 1e-9:.12e} {vout:.6e} {vdc:.6e} {m:.6e}" for t, m in zip(state_time, trim))
    (folder / f"{name}_state.txt").write_text("time v(xdut.vout) v(xdut.vdc) trim_mv\n" + rows + "\n")


def printed(lines):
    return dict(line.split(" = ") for line in lines)


def test_worst_of_the_gaps(tmp_path):
    length = TWO_LENGTHS[1]
    for gap, skew in zip(length.gaps_us, (10.0, 30.0, 20.0)):
        write_branch(tmp_path, length, gap, skew_ns=skew)
    figures = printed(stream.figures(tmp_path, length))
    assert float(figures["long_pwd_pct_gap30"]) == pytest.approx(5.0, abs=0.1)
    assert float(figures["long_pwd_pct_gap35"]) == pytest.approx(15.0, abs=0.1)
    assert float(figures["long_pwd_pct"]) == pytest.approx(15.0, abs=0.1)
    assert figures["long_errors"] == "0" and figures["long_errors_gap40"] == "0"
    assert float(figures["long_latency_ns_gap40"]) == pytest.approx(150.0, abs=1.0)
    # state at the stream's end and at each packet's start
    assert float(figures["long_trim_stream_end_mv"]) == pytest.approx(-100.0, abs=0.1)
    assert float(figures["long_trim_packet_mv_gap35"]) == pytest.approx(-65.0, abs=0.1)
    assert float(figures["long_vdc_packet_v_gap30"]) == pytest.approx(0.6)
    assert float(figures["long_vout_gap_v"]) == pytest.approx(0.7)


def test_a_packet_in_the_wrong_place_reads_errors(tmp_path):
    length = TWO_LENGTHS[0]
    for gap in length.gaps_us:
        # the last branch's packet came 10 us early
        write_branch(tmp_path, length, gap, gap_ns=30000 if gap == 40 else None)
    figures = printed(stream.figures(tmp_path, length))
    assert figures["errors_gap20"] == "0"
    assert int(figures["errors_gap40"]) > 0
    assert figures["errors"] == figures["errors_gap40"]


def test_a_branch_without_pulse_widths_leaves_the_worst_unprinted(tmp_path, capsys):
    length = TWO_LENGTHS[0]
    for gap in length.gaps_us:
        write_branch(tmp_path, length, gap, gap_ns=30000 if gap == 40 else None)
    lines = stream.figures(tmp_path, length)
    assert not any(line.startswith("pwd_pct =") for line in lines)
    assert not any(line.startswith("pwd_pct_gap40 =") for line in lines)
    assert "so no pwd_pct" in capsys.readouterr().err


def test_a_missing_branch_fails(tmp_path):
    length = TWO_LENGTHS[0]
    for gap in length.gaps_us[:2]:
        write_branch(tmp_path, length, gap)
    with pytest.raises(decode.DecodeError, match="no such file"):
        stream.figures(tmp_path, length)


def test_a_short_state_table_fails(tmp_path):
    length = TWO_LENGTHS[0]
    for gap in length.gaps_us:
        write_branch(tmp_path, length, gap)
    path = tmp_path / f"{stream.branch_name(length, 20)}_state.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50]) + "\n")
    with pytest.raises(stream.StreamError, match="so it has no value at"):
        stream.figures(tmp_path, length)


# Running

class FakeLibrary:
    """Stands in for ngspice's shared library: prints each command's planned lines through the callback."""

    def __init__(self, replies):
        self.commands = []

        def command(text):
            text = text.decode()
            self.commands.append(text)
            for line in replies.get(text, []):
                self.send_char(line.encode(), 0, None)
            return 0

        self.ngSpice_Command = command

    def ngSpice_Init(self, send_char, *_):
        self.send_char = send_char


def fake_spice(tmp_path, monkeypatch, replies):
    library = FakeLibrary(replies)
    monkeypatch.setattr(stream.ctypes, "CDLL", lambda name: library)
    return stream.Spice(tmp_path / "stream.log"), library


def test_an_ngspice_error_stops_the_run(tmp_path, monkeypatch):
    spice, library = fake_spice(tmp_path, monkeypatch, {"run": ["stderr Error: no such vector rxd"]})
    with pytest.raises(stream.StreamError, match="no such vector rxd"):
        spice.run(["source circuit.cir", "run", "wrdata a.txt v(rxd)"])
    assert library.commands == ["source circuit.cir", "run"]
    assert "> run\nstderr Error: no such vector rxd\n" in (tmp_path / "stream.log").read_text()


def test_a_failed_fork_fails_the_run(tmp_path, monkeypatch):
    spice, _ = fake_spice(tmp_path, monkeypatch, {"resume": ["stderr Error: timestep too small"]})
    children = [spice.fork(tmp_path / "gap_20.log", ["resume"])]
    # the stream's own process goes on while its forks run
    spice.run(["delete all"])
    with pytest.raises(stream.StreamError, match="the fork that ran gap_20 failed"):
        stream.wait(children)
    assert "timestep too small" in (tmp_path / "gap_20.log").read_text()


def test_forks_run_side_by_side_and_each_failure_is_named(tmp_path, monkeypatch):
    spice, _ = fake_spice(tmp_path, monkeypatch, {"resume": ["stderr Error: timestep too small"],
                                                  "wrdata a.txt v(rxd)": ["stdout written"]})
    children = [spice.fork(tmp_path / "gap_30.log", ["wrdata a.txt v(rxd)"]),
                spice.fork(tmp_path / "gap_20.log", ["resume"]),
                spice.fork(tmp_path / "gap_40.log", ["resume"])]
    with pytest.raises(stream.StreamError) as failure:
        stream.wait(children)
    assert "gap_20 failed" in str(failure.value) and "gap_40 failed" in str(failure.value)
    assert "gap_30" not in str(failure.value)


def test_a_fork_that_runs_leaves_its_log(tmp_path, monkeypatch):
    spice, _ = fake_spice(tmp_path, monkeypatch, {"resume": ["stdout No. of Data Rows : 5"]})
    stream.wait([spice.fork(tmp_path / "gap_30.log", ["resume"])])
    assert "Data Rows" in (tmp_path / "gap_30.log").read_text()


def test_a_fork_ends_with_the_stream_process(tmp_path, monkeypatch):
    library = FakeLibrary({})
    library.ngSpice_Command = lambda text: time.sleep(60) or 0
    monkeypatch.setattr(stream.ctypes, "CDLL", lambda name: library)
    pid_file = tmp_path / "fork.pid"
    parent = os.fork()
    if parent == 0:
        spice = stream.Spice(tmp_path / "stream.log")
        child, _ = spice.fork(tmp_path / "gap_20.log", ["resume"])
        pid_file.write_text(str(child))
        os._exit(0)
    os.waitpid(parent, 0)
    child = int(pid_file.read_text())
    deadline = time.monotonic() + 10
    while time.monotonic() < deadline and _alive(child):
        time.sleep(0.05)
    assert not _alive(child)


def _alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_outside_signoff_it_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert stream.main() == 1
    assert "run as a signoff command bench" in capsys.readouterr().err
