"""Tests of the chip error count on synthetic rxd waveforms."""

import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import chip_errors  # noqa: E402
from honpixelreceiver.chip_errors import ChipErrorsError, Stream  # noqa: E402

VDD = 1.8
EDGE_NS = 5.0
CHIP_NS = 200.0
T0_NS = 2000.0
SETTLING = 16


def manchester(bits):
    chips = []
    for bit in bits:
        chips += [1, 0] if bit else [0, 1]
    return chips


def make_stream(bits=150, seed=3):
    generator = random.Random(seed)
    chips = manchester([1, 0] * (SETTLING // 4) + [generator.randrange(2) for _ in range(bits)])
    return Stream(T0_NS, CHIP_NS, EDGE_NS, SETTLING, chips)


# Synthetic rxd

def received_levels(stream, time_ns, latency_ns, flips=(), glitches=(), glitch_offset_ns=0.0,
                    glitch_ns=30.0):
    """rxd as 0 or 1 on time_ns: the chips latency_ns late, with whole chips flipped and
    short wrong pulses glitch_offset_ns from the centre of other chips."""
    chips = np.array(stream.chips)
    index = np.floor((time_ns - latency_ns - stream.light_at(0)) / stream.chip_ns).astype(int)
    inside = (index >= 0) & (index < len(chips))
    levels = np.zeros(len(time_ns))
    levels[inside] = chips[index[inside]]
    for chip in flips:
        levels[index == chip] = 1 - chips[chip]
    for chip in glitches:
        centre = stream.light_at(chip) + latency_ns + stream.chip_ns / 2 + glitch_offset_ns
        levels[np.abs(time_ns - centre) < glitch_ns / 2] = 1 - chips[chip]
    return levels


def write_rxd(path, stream, latency_ns, inverted=False, stuck=None, **changes):
    time_ns = np.arange(0.0, stream.light_at(len(stream.chips)) + 1000.0, 0.5)
    levels = received_levels(stream, time_ns, latency_ns, **changes)
    if inverted:
        levels = 1 - levels
    if stuck is not None:
        levels[:] = stuck
    lines = [" time  v(rxd)  v(vdd)"]
    lines += [f" {t * 1e-9:.12e}  {level * VDD:.6e}  {VDD:.6e}" for t, level in zip(time_ns, levels)]
    path.write_text("\n".join(lines) + "\n")
    return path


def count(tmp_path, stream, latency_ns, **changes):
    wave = write_rxd(tmp_path / "rxd.txt", stream, latency_ns, **changes)
    chips = tmp_path / "chips.txt"
    chips.write_text(chip_errors.stream_text(stream))
    return chip_errors.count_errors(chip_errors.read_stream(chips), *chip_errors.read_rxd(wave))


# Known answers

@pytest.mark.parametrize("latency_ns", [73.0, 250.0])
def test_clean_copy_has_no_errors_and_its_latency(tmp_path, latency_ns):
    stream = make_stream()
    result = count(tmp_path, stream, latency_ns)
    assert result.errors == 0
    assert result.judged == len(stream.chips) - SETTLING == 300
    assert abs(result.latency_ns - latency_ns) <= 1.0
    assert result.correlation > 0.98


def test_unequal_errors_in_both_directions(tmp_path):
    stream = make_stream()
    light = [index for index in range(SETTLING, len(stream.chips)) if stream.chips[index]]
    dark = [index for index in range(SETTLING, len(stream.chips)) if not stream.chips[index]]

    result = count(tmp_path, stream, 90.0, flips=light[10:13] + dark[40:45])
    assert (result.light_errors, result.dark_errors, result.errors) == (3, 5, 8)
    assert result.rate == pytest.approx(8 / 300)

    result = count(tmp_path, stream, 90.0, flips=light[10:15] + dark[40:43])
    assert (result.light_errors, result.dark_errors, result.errors) == (5, 3, 8)


def test_settling_chips_are_not_judged(tmp_path):
    stream = make_stream()
    result = count(tmp_path, stream, 90.0, flips=[2, 5, 9])
    assert result.errors == 0


def test_sample_is_taken_at_the_chip_centre(tmp_path):
    # A short wrong pulse at the centre is an error, the same pulse 60 ns off the centre is not
    stream = make_stream()
    chosen = list(range(40, 100, 6))
    assert count(tmp_path, stream, 120.0, glitches=chosen).errors == len(chosen)
    assert count(tmp_path, stream, 120.0, glitches=chosen, glitch_offset_ns=60.0).errors == 0
    assert count(tmp_path, stream, 120.0, glitches=chosen, glitch_offset_ns=-60.0).errors == 0


# Failures

def test_inverted_rxd_is_caught(tmp_path):
    with pytest.raises(ChipErrorsError, match="rxd is inverted"):
        count(tmp_path, make_stream(), 90.0, inverted=True)


def test_inverted_rxd_beyond_the_search_is_caught(tmp_path):
    with pytest.raises(ChipErrorsError, match="does not follow"):
        count(tmp_path, make_stream(), 470.0, inverted=True)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_rxd_is_caught(tmp_path, level):
    with pytest.raises(ChipErrorsError, match="does not follow"):
        count(tmp_path, make_stream(), 90.0, stuck=level)


def test_many_errors_are_still_counted(tmp_path):
    stream = make_stream()
    flips = random.Random(5).sample(range(SETTLING, len(stream.chips)), 24)
    result = count(tmp_path, stream, 90.0, flips=flips)
    assert result.errors == 24
    assert abs(result.latency_ns - 90.0) <= 1.0


@pytest.mark.parametrize("latency_ns", [430.0, 470.0])
def test_latency_beyond_the_search_fails(tmp_path, latency_ns):
    with pytest.raises(ChipErrorsError, match="outside it"):
        count(tmp_path, make_stream(), latency_ns)


def test_short_waveform_fails(tmp_path):
    stream = make_stream()
    wave = write_rxd(tmp_path / "rxd.txt", stream, 90.0)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ChipErrorsError, match="does not cover"):
        chip_errors.count_errors(stream, *chip_errors.read_rxd(wave))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ChipErrorsError, match="no such file"):
        chip_errors.read_rxd(tmp_path / "rxd.txt")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time v(rxd)\n 0 1\n 1 1\n", "expected the header"),
    (" time v(rxd) v(vdd)\n 0 1 1.8\n 1e-9 oops 1.8\n", "not a number"),
    (" time v(rxd) v(vdd)\n 0 1 1.8\n 1e-9 1", "truncated"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "rxd.txt"
    path.write_text(text)
    with pytest.raises(ChipErrorsError, match=message):
        chip_errors.read_rxd(path)


def test_stream_file_round_trip(tmp_path):
    stream = make_stream()
    path = tmp_path / "chips.txt"
    path.write_text(chip_errors.stream_text(stream, "a test"))
    assert chip_errors.read_stream(path) == stream


@pytest.mark.parametrize("change, message", [
    (("chips = ", "chips = 2"), "0 and 1 only"),
    (("settling_chips = 16", "settling_chips = 1.5"), "whole number"),
    (("settling_chips = 16", "settling_chips = 9999"), "none is judged"),
    (("edge_ns = 5", "edge_ns = 300"), "shorter than chip_ns"),
    (("t0_ns = 2000", "t0_ns = soon"), "not a number"),
    (("t0_ns = 2000", "start = 2000"), "missing keys: t0_ns"),
    (("chip_ns = 200", "chip_ns 200"), "expected 'key = value'"),
])
def test_garbled_stream_fails(tmp_path, change, message):
    path = tmp_path / "chips.txt"
    path.write_text(chip_errors.stream_text(make_stream()).replace(*change))
    with pytest.raises(ChipErrorsError, match=message):
        chip_errors.read_stream(path)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(ChipErrorsError, match="no such file"):
        chip_errors.read_stream(tmp_path / "chips.txt")


def test_command_line(tmp_path, capsys):
    stream = make_stream()
    wave = write_rxd(tmp_path / "rxd.txt", stream, 90.0, flips=[40, 41, 77])
    chips = tmp_path / "chips.txt"
    chips.write_text(chip_errors.stream_text(stream))
    assert chip_errors.main(["--wave", str(wave), "--chips", str(chips)]) == 0
    out = capsys.readouterr().out
    assert "errors = 3\n" in out and "chips = 300\n" in out
    assert chip_errors.main(["--wave", str(tmp_path / "absent.txt"), "--chips", str(chips)]) == 1
