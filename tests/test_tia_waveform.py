"""Tests of the TIA rail and output figures on synthetic tia.txt waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import tia_waveform  # noqa: E402
from honpixelreceiver.tia_waveform import TiaWaveformError  # noqa: E402

FIRST_CHIP_NS = 2000.0
PAYLOAD_START_NS = 8400.0
PAYLOAD_END_NS = 34000.0
HEADER = "time v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)"


def dip(time_ns, centre_ns, depth_v, width_ns=400.0):
    return -depth_v * np.clip(1 - abs(time_ns - centre_ns) / width_ns, 0, None)


def tia_table(vtia3_dips=(), vtia_dips=(), vout_amplitude_v=0.01, end_ns=36000.0):
    """Text of a tia.txt with rails at 1.07 and 1.06 V, dips given as (centre_ns, depth_v)."""
    time_ns = np.union1d(np.arange(0.0, end_ns, 5.0), [end_ns])
    vtia = np.full_like(time_ns, 1.07)
    vtia3 = np.full_like(time_ns, 1.06)
    for centre, depth in vtia_dips:
        vtia += dip(time_ns, centre, depth)
    for centre, depth in vtia3_dips:
        vtia3 += dip(time_ns, centre, depth)
    chips = np.where(time_ns >= FIRST_CHIP_NS, np.sign(np.sin(np.pi * time_ns / 200.0)), 0.0)
    vout = 0.61 + vout_amplitude_v * chips
    stage = np.full_like(time_ns, 0.6)

    lines = [" " + HEADER]
    for row in zip(time_ns * 1e-9, vtia, vtia3, stage, stage, vout):
        lines.append(" " + "  ".join(f"{value:.10e}" for value in row))
    return "\n".join(lines) + "\n"


def figures(text, tmp_path):
    path = tmp_path / "tia.txt"
    path.write_text(text)
    waves = tia_waveform.read_tia_waveform(path)
    return tia_waveform.summarise(waves, FIRST_CHIP_NS, PAYLOAD_START_NS, PAYLOAD_END_NS)


# Known answers

def test_flat_rails_have_no_sag(tmp_path):
    result = figures(tia_table(), tmp_path)
    assert result.vtia3_sag_mv == pytest.approx(0.0, abs=1e-6)
    assert result.vtia_sag_mv == pytest.approx(0.0, abs=1e-6)
    assert result.vout_swing_mv == pytest.approx(20.0, abs=0.01)


def test_known_sag_on_each_rail(tmp_path):
    result = figures(tia_table(vtia3_dips=[(20000.0, 0.15)], vtia_dips=[(12000.0, 0.03)]), tmp_path)
    assert result.vtia3_sag_mv == pytest.approx(150.0, abs=0.5)
    assert result.vtia_sag_mv == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.08, 0.05), (0.05, 0.08)])
def test_deepest_dip_is_taken_early_or_late(tmp_path, first, second):
    result = figures(tia_table(vtia3_dips=[(10000.0, first), (30000.0, second)]), tmp_path)
    assert result.vtia3_sag_mv == pytest.approx(80.0, abs=0.5)


def test_dip_in_the_preamble_is_left_out(tmp_path):
    result = figures(tia_table(vtia3_dips=[(5000.0, 0.2), (20000.0, 0.04)]), tmp_path)
    assert result.vtia3_sag_mv == pytest.approx(40.0, abs=0.5)


def test_sag_is_taken_from_the_quiet_mean(tmp_path):
    # A 0.1 V dip 800 ns wide at its foot lowers the quiet mean by 0.1 V x 400 ns / 2000 ns
    result = figures(tia_table(vtia3_dips=[(1000.0, 0.1), (20000.0, 0.05)]), tmp_path)
    assert result.vtia3_sag_mv == pytest.approx(30.0, abs=0.5)


def test_rail_above_its_quiet_level_gives_negative_sag(tmp_path):
    result = figures(tia_table(vtia_dips=[(1000.0, 0.1), (20000.0, -0.02)]), tmp_path)
    assert result.vtia_sag_mv == pytest.approx(-20.0, abs=0.5)


def test_swing_scales_with_the_output(tmp_path):
    result = figures(tia_table(vout_amplitude_v=0.2), tmp_path)
    assert result.vout_swing_mv == pytest.approx(400.0, abs=0.01)


# Failures

def test_missing_file_fails(tmp_path):
    with pytest.raises(TiaWaveformError, match="cannot read the TIA waveform"):
        tia_waveform.read_tia_waveform(tmp_path / "tia.txt")


@pytest.mark.parametrize("header", [
    "time v(xdut.xcore.vtia) v(xdut.vtia3)",
    "time v(xdut.vtia3) v(xdut.xcore.vtia) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)",
    "",
])
def test_garbled_header_fails(tmp_path, header):
    text = tia_table().split("\n", 1)[1]
    with pytest.raises(TiaWaveformError, match="expected the header"):
        figures(header + "\n" + text, tmp_path)


def test_garbled_number_fails(tmp_path):
    lines = tia_table().splitlines(keepends=True)
    lines[300] = lines[300].replace("e-", "x-", 1)
    with pytest.raises(TiaWaveformError, match="line 301: not a number"):
        figures("".join(lines), tmp_path)


def test_cut_file_fails(tmp_path):
    text = tia_table()
    with pytest.raises(TiaWaveformError, match="truncated"):
        figures(text[:len(text) // 2 + 5], tmp_path)


def test_short_waveform_fails(tmp_path):
    with pytest.raises(TiaWaveformError, match="does not cover"):
        figures(tia_table(end_ns=20000.0), tmp_path)
