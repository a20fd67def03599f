"""Tests of the reception bench decoder on synthetic rxd waveforms."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import decode  # noqa: E402

CASES = ROOT / "tests" / "cases"
PATTERN_FILE = CASES / "rx_pattern.txt"


def load_pattern():
    fields = {}
    for line in PATTERN_FILE.read_text().splitlines()[1:]:
        key, _, value = line.partition("=")
        fields[key.strip()] = value.strip()
    return fields


PATTERN = load_pattern()
T0_NS = float(PATTERN["t0_ns"])
CHIP_NS = float(PATTERN["chip_ns"])
TX_EDGE_NS = float(PATTERN["edge_ns"])
PAYLOAD = PATTERN["payload"]


def manchester(bits):
    chips = []
    for bit in bits:
        chips += [1, 0] if bit == "1" else [0, 1]
    return chips


CHIPS = manchester(PATTERN["preamble"] + PAYLOAD)
PAYLOAD_FIRST = 2 * len(PATTERN["preamble"])


def sent_time(boundary):
    return T0_NS + boundary * CHIP_NS + TX_EDGE_NS / 2


def payload_boundaries():
    levels = [0] + CHIPS + [0]
    return [boundary for boundary in range(PAYLOAD_FIRST + 1, len(CHIPS))
            if levels[boundary] != levels[boundary + 1]]


# Synthetic rxd

def rxd_table(chips, latency_ns, skew_ns=0.0, edge_ns=10.0, shifts=None,
              vdd=1.8, inverted=False, end_ns=36000.0):
    """Text of an rxd.txt for a receiver that repeats chips with the given delays.

    Rises come skew_ns / 2 late and falls skew_ns / 2 early, so a positive skew
    shortens every high pulse by skew_ns. shifts moves the rxd edge of a given
    chip boundary by extra ns.
    """
    shifts = shifts or {}
    levels = [0] + list(chips) + [0]
    corners_ns, corners_v = [0.0], [0.0]
    for boundary in range(len(levels) - 1):
        before, after = levels[boundary], levels[boundary + 1]
        if before == after:
            continue
        delay = latency_ns + (skew_ns / 2 if after else -skew_ns / 2)
        centre = sent_time(boundary) + delay + shifts.get(boundary, 0.0)
        corners_ns += [centre - edge_ns / 2, centre + edge_ns / 2]
        corners_v += [before * vdd, after * vdd]
    corners_ns.append(end_ns)
    corners_v.append(corners_v[-1])

    # Uneven steps, as from a simulator's own time step control
    steps = np.resize([3.0, 17.0, 41.0, 29.0, 11.0, 53.0], 2000)
    filler = np.cumsum(steps)
    filler = filler[filler < end_ns]
    time_ns = np.union1d(corners_ns, filler)
    rxd = np.interp(time_ns, corners_ns, corners_v)
    if inverted:
        rxd = vdd - rxd

    lines = [" time            v(rxd)          v(vdd)         "]
    lines += [f" {t * 1e-9:.8e}  {v:.8e}  {vdd:.8e} " for t, v in zip(time_ns, rxd)]
    return "\n".join(lines) + "\n"


def constant_table(level_v, vdd=1.8, end_ns=36000.0):
    lines = ["time v(rxd) v(vdd)"]
    lines += [f"{t * 1e-9:.8e} {level_v:.8e} {vdd:.8e}" for t in np.linspace(0, end_ns, 500)]
    return "\n".join(lines) + "\n"


def measure(text, tmp_path):
    wave = tmp_path / "rxd.txt"
    wave.write_text(text)
    pattern = decode.read_pattern(PATTERN_FILE)
    return decode.decode(pattern, decode.read_waveform(wave))


def run_main(text, tmp_path, capsys, pattern=PATTERN_FILE):
    wave = tmp_path / "rxd.txt"
    if text is not None:
        wave.write_text(text)
    code = decode.main(["--wave", str(wave), "--pattern", str(pattern)])
    output = capsys.readouterr()
    return code, output.out, output.err


def assert_fails(text, tmp_path, capsys, message, pattern=PATTERN_FILE):
    code, out, err = run_main(text, tmp_path, capsys, pattern)
    assert code != 0
    assert out == ""
    assert message in err


# Pattern

def test_pattern_files_are_reproduced(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_rx_pattern.py"), "--out", str(tmp_path)],
                   check=True)
    for name in ("rx_pattern.txt", "rx_chips.inc"):
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes()


def test_payload_has_every_run():
    payload_chips = CHIPS[PAYLOAD_FIRST:]
    boundaries = [index for index in range(1, len(payload_chips))
                  if payload_chips[index] != payload_chips[index - 1]]
    runs = {(payload_chips[start], end - start) for start, end in zip(boundaries, boundaries[1:])}
    assert runs == {(0, 1), (0, 2), (1, 1), (1, 2)}
    assert len(PAYLOAD) == 64


# Clean channel and distortion

def test_clean_channel(tmp_path):
    result = measure(rxd_table(CHIPS, latency_ns=180.0, skew_ns=10.0), tmp_path)
    assert result.errors == 0
    assert result.latency_ns == pytest.approx(180.0, abs=1.0)
    assert result.pwd_pct == pytest.approx(5.0, abs=0.1)
    assert result.pwd_problem == ""


def test_skew_of_30_ns_is_15_percent(tmp_path):
    result = measure(rxd_table(CHIPS, latency_ns=120.0, skew_ns=30.0), tmp_path)
    assert result.errors == 0
    assert result.pwd_pct == pytest.approx(15.0, abs=0.1)
    assert result.latency_ns == pytest.approx(120.0, abs=1.0)


def test_swapped_rise_and_fall_delays(tmp_path):
    late_rise = measure(rxd_table(CHIPS, latency_ns=150.0, skew_ns=30.0), tmp_path)
    late_fall = measure(rxd_table(CHIPS, latency_ns=150.0, skew_ns=-30.0), tmp_path)

    assert late_rise.rise_delay_ns - late_rise.fall_delay_ns == pytest.approx(30.0, abs=0.5)
    assert late_fall.rise_delay_ns - late_fall.fall_delay_ns == pytest.approx(-30.0, abs=0.5)
    assert late_rise.rise_delay_ns == pytest.approx(late_fall.fall_delay_ns, abs=0.5)
    assert late_fall.latency_ns == pytest.approx(late_rise.latency_ns, abs=0.5)
    assert late_fall.pwd_pct == pytest.approx(late_rise.pwd_pct, abs=0.1)


def test_threshold_follows_vdd(tmp_path):
    result = measure(rxd_table(CHIPS, latency_ns=200.0, vdd=1.62, edge_ns=40.0), tmp_path)
    assert result.errors == 0
    assert result.pwd_pct == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("early_ns, late_ns", [(24.0, 12.0), (12.0, 24.0)])
def test_worst_pulse_is_found_early_or_late(tmp_path, early_ns, late_ns):
    boundaries = payload_boundaries()
    early, late = boundaries[3], boundaries[-4]
    result = measure(rxd_table(CHIPS, latency_ns=150.0, shifts={early: early_ns, late: late_ns}),
                     tmp_path)

    # Moving one edge stretches the pulse before it and shrinks the one after
    worst = early if early_ns > late_ns else late
    assert result.pwd_pct == pytest.approx(12.0, abs=0.1)
    assert abs(result.worst_deviation_ns) == pytest.approx(24.0, abs=0.2)
    assert sent_time(worst) - 2 * CHIP_NS <= result.worst_pulse_ns <= sent_time(worst)
    assert result.errors == 0


# Wrong bits

def test_one_flipped_chip_is_one_error(tmp_path):
    chips = list(CHIPS)
    chips[PAYLOAD_FIRST + 2 * 30 + 1] ^= 1
    result = measure(rxd_table(chips, latency_ns=150.0), tmp_path)
    assert result.errors == 1
    assert math.isnan(result.pwd_pct)
    assert result.pwd_problem


def test_inverted_output(tmp_path):
    # The preamble repeats every 800 ns, so an inverted rxd looks like a right
    # one that comes a bit late. Each chip is then compared with the inverse of
    # the chip two places on: a bit reads wrong when the next bit equals it,
    # and the last bit always reads wrong against the idle tail.
    result = measure(rxd_table(CHIPS, latency_ns=150.0, inverted=True), tmp_path)
    expected = sum(PAYLOAD[index] == PAYLOAD[index + 1] for index in range(63)) + 1
    assert result.latency_ns > 2 * CHIP_NS
    assert result.errors == expected
    assert math.isnan(result.pwd_pct)


def test_output_stuck_after_preamble(tmp_path, capsys):
    chips = CHIPS[:PAYLOAD_FIRST] + [0] * (len(CHIPS) - PAYLOAD_FIRST)
    code, out, err = run_main(rxd_table(chips, latency_ns=150.0), tmp_path, capsys)
    assert code == 0
    assert out.splitlines() == ["errors = 64", "latency_ns = 150.00"]
    assert "pulse width not measurable" in err


# Failures

@pytest.mark.parametrize("level_v", [0.0, 1.8])
def test_output_stuck_all_along_fails(tmp_path, capsys, level_v):
    assert_fails(constant_table(level_v), tmp_path, capsys, "latency cannot be measured")


def test_missing_waveform_fails(tmp_path, capsys):
    assert_fails(None, tmp_path, capsys, "cannot read the waveform")


def test_empty_waveform_fails(tmp_path, capsys):
    assert_fails("", tmp_path, capsys, "is empty")


def test_header_only_fails(tmp_path, capsys):
    assert_fails("time v(rxd) v(vdd)\n", tmp_path, capsys, "fewer than two data rows")


def test_missing_header_fails(tmp_path, capsys):
    text = rxd_table(CHIPS, latency_ns=150.0).split("\n", 1)[1]
    assert_fails(text, tmp_path, capsys, "expected the header")


def test_garbled_waveform_fails(tmp_path, capsys):
    lines = rxd_table(CHIPS, latency_ns=150.0).splitlines(keepends=True)
    lines[400] = " 1.23400000e-05  1.8000O000e+00  1.80000000e+00 \n"
    assert_fails("".join(lines), tmp_path, capsys, "line 401: not a number")


def test_short_row_fails(tmp_path, capsys):
    lines = rxd_table(CHIPS, latency_ns=150.0).splitlines(keepends=True)
    lines[400] = " 1.23400000e-05  1.80000000e+00\n"
    assert_fails("".join(lines), tmp_path, capsys, "expected 3 columns")


def test_waveform_cut_mid_line_fails(tmp_path, capsys):
    text = rxd_table(CHIPS, latency_ns=150.0)
    assert_fails(text[:len(text) // 2 + 7], tmp_path, capsys, "truncated")


def test_waveform_ending_in_payload_fails(tmp_path, capsys):
    text = rxd_table(CHIPS, latency_ns=150.0, end_ns=20000.0)
    assert_fails(text, tmp_path, capsys, "does not cover the payload")


def test_missing_pattern_fails(tmp_path, capsys):
    text = rxd_table(CHIPS, latency_ns=150.0)
    assert_fails(text, tmp_path, capsys, "cannot read the pattern",
                 pattern=tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new, message", [
    ("payload = 0", "payload = 2", "0 and 1 only"),
    ("chip_ns = 200", "chip_ns = 2OO", "not a number"),
    ("edge_ns = 5\n", "", "missing keys: edge_ns"),
    ("t0_ns = 2000", "t0_ns 2000", "expected 'key = value'"),
])
def test_garbled_pattern_fails(tmp_path, capsys, old, new, message):
    pattern = tmp_path / "pattern.txt"
    original = PATTERN_FILE.read_text()
    assert old in original
    pattern.write_text(original.replace(old, new, 1))
    text = rxd_table(CHIPS, latency_ns=150.0)
    assert_fails(text, tmp_path, capsys, message, pattern=pattern)


# Command line

def run_module(signoff_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    return subprocess.run([sys.executable, "-m", "honpixelreceiver.decode"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_line_prints_three_figures(tmp_path):
    (tmp_path / "rxd.txt").write_text(rxd_table(CHIPS, latency_ns=210.0, skew_ns=30.0))
    finished = run_module(tmp_path)
    assert finished.returncode == 0, finished.stderr
    lines = finished.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["errors", "pwd_pct", "latency_ns"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["errors"] == 0
    assert figures["pwd_pct"] == pytest.approx(15.0, abs=0.1)
    assert figures["latency_ns"] == pytest.approx(210.0, abs=1.0)


def test_command_line_without_waveform_fails(tmp_path):
    finished = run_module(tmp_path)
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert "rxd.txt" in finished.stderr


# TIA waveform

TIA_HEADER = "time v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)"


def tia_text(sag_v=0.12, end_ns=36000.0):
    """A tia.txt whose vtia3 steps down by sag_v through the payload, with a 30 mV output swing."""
    time_ns = np.arange(0.0, end_ns + 1.0, 10.0)
    payload = (time_ns > 12000.0) & (time_ns < 30000.0)
    vtia3 = np.where(payload, 1.06 - sag_v, 1.06)
    vout = 0.61 + np.where(time_ns > T0_NS, 0.015 * np.sign(np.sin(np.pi * time_ns / CHIP_NS)), 0.0)
    lines = [TIA_HEADER]
    for row in zip(time_ns * 1e-9, np.full_like(time_ns, 1.07), vtia3, np.full_like(time_ns, 0.6),
                   np.full_like(time_ns, 0.6), vout):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    return "\n".join(lines) + "\n"


def test_command_line_prints_tia_figures(tmp_path):
    (tmp_path / "rxd.txt").write_text(rxd_table(CHIPS, latency_ns=210.0, skew_ns=30.0))
    (tmp_path / "tia.txt").write_text(tia_text())
    finished = run_module(tmp_path)
    assert finished.returncode == 0, finished.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in finished.stdout.splitlines())}
    assert list(figures) == ["errors", "pwd_pct", "latency_ns", "vtia3_sag_mv", "vtia_sag_mv",
                             "vout_swing_mv"]
    assert figures["errors"] == 0
    assert figures["pwd_pct"] == pytest.approx(15.0, abs=0.1)
    assert figures["vtia3_sag_mv"] == pytest.approx(120.0, abs=0.1)
    assert figures["vtia_sag_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["vout_swing_mv"] == pytest.approx(30.0, abs=0.1)


def test_garbled_tia_waveform_fails(tmp_path):
    (tmp_path / "rxd.txt").write_text(rxd_table(CHIPS, latency_ns=150.0))
    (tmp_path / "tia.txt").write_text(tia_text().replace("v(xdut.vtia3)", "v(xdut.vtia)", 1))
    finished = run_module(tmp_path)
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert "expected the header" in finished.stderr


def test_named_tia_waveform_missing_fails(tmp_path, capsys):
    (tmp_path / "rxd.txt").write_text(rxd_table(CHIPS, latency_ns=150.0))
    code = decode.main(["--wave", str(tmp_path / "rxd.txt"), "--tia", str(tmp_path / "absent.txt")])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    assert "cannot read the TIA waveform" in output.err
