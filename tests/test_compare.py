"""Tests of the model comparison's transistor run, short of the long transient."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import compare  # noqa: E402
from honpixelreceiver.compare import CompareError  # noqa: E402



# Chip streams

def test_stream_is_seeded_balanced_and_long_enough():
    stream = compare.chip_stream(400, seed=1, job=2)
    assert stream == compare.chip_stream(400, seed=1, job=2)
    assert stream.chips != compare.chip_stream(400, seed=1, job=3).chips
    assert stream.chips != compare.chip_stream(400, seed=2, job=2).chips
    assert stream.judged == 400
    assert stream.settling_chips == 2 * compare.PREAMBLE_BITS
    assert stream.chips[:8] == [1, 0, 0, 1, 1, 0, 0, 1]

    # every bit is one light and one dark chip
    pairs = np.array(stream.chips).reshape(-1, 2)
    assert np.all(pairs.sum(axis=1) == 1)


def test_chips_source_has_five_ns_ramps_on_the_boundaries():
    stream = compare.Stream(2000.0, 200.0, 5.0, 2, [1, 0, 0, 1, 1, 0])
    text = compare.chips_source(stream)
    points = " ".join(line[1:] for line in text.splitlines() if line.startswith("+ ") and "n" in line)
    assert points.split() == ["0n", "0", "2000n", "0", "2005n", "1", "2200n", "1", "2205n", "0",
                              "2600n", "0", "2605n", "1", "3000n", "1", "3005n", "0"]


def test_deck_carries_the_signal_and_the_corner_files():
    deck = compare.transient_deck("/h/header.spice", "/h/cells.spice", 1.6e-8, 88600.0, 3)
    assert deck.splitlines()[0].startswith("honpixelreceiver model comparison")
    assert '.include "/h/header.spice"' in deck and '.include "/h/cells.spice"' in deck
    assert ".param isig=1.6e-08" in deck
    assert "tran 1n 88600n 0 1n" in deck


# Band of the shaped noise

def test_band_holding_the_output_noise_passes():
    frequency = np.geomspace(1e3, 200e6, 200)
    output = 1e-12 / (1 + (frequency / 5e6) ** 4)
    assert compare.check_band(frequency, output, 20.0) > 0.99


def test_band_missing_the_output_noise_fails():
    frequency = np.geomspace(1e3, 200e6, 200)
    with pytest.raises(CompareError, match="lies below 30 MHz"):
        compare.check_band(frequency, np.full(200, 1e-12), 1.0)


def test_band_is_judged_through_the_comparator_pole():
    # white noise at the decision up to 200 MHz: a slow comparator follows little of it above
    # 30 MHz, a fast one much of it
    frequency = np.geomspace(1e3, 200e6, 400)
    output = np.full(400, 1e-12)
    assert compare.check_band(frequency, output, 2000.0) > 0.99
    with pytest.raises(CompareError, match="comparator follows"):
        compare.check_band(frequency, output, 5.0)


def test_band_needs_a_comparator_pole():
    frequency = np.geomspace(1e3, 200e6, 200)
    with pytest.raises(CompareError, match="time constant"):
        compare.check_band(frequency, np.full(200, 1e-12), 0.0)


# Failures

def test_missing_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CompareError, match="SIGNOFF_HEADER is not set"):
        compare.transistor_rate(16e-9, 20.0, workdir=tmp_path)
    assert compare.main(["--signal", "16e-9", "--comparator-tau-ns", "20"]) == 1


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no such file"):
        compare.transistor_rate(16e-9, 20.0, workdir=tmp_path, header=str(tmp_path / "header.spice"),
                                netlist=str(tmp_path / "cells.spice"))


def test_ngspice_error_fails(tmp_path):
    deck = "bad deck\nr1 a 0 1k\nxq a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CompareError, match="ngspice"):
        compare.run_ngspice(tmp_path / "run", deck, [])


def test_missing_output_fails(tmp_path):
    deck = "quiet deck\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n.endc\n.end\n"
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "rxd.txt").write_text("left from an earlier run\n")
    with pytest.raises(CompareError, match="wrote no rxd.txt"):
        compare.run_ngspice(tmp_path / "run", deck, ["rxd.txt"])
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")
