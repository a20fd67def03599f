"""Tests of the stream bench's chips: the stream's three blocks, and the packet that the bench places after each length and gap."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import decode  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pwl_points(source):
    # The points of one source of the include, by its name
    text = (CASES / "stream_chips.inc").read_text()
    body = re.search(rf"^{source} .*?^\+ \)", text, re.S | re.M).group(0)
    pairs = re.findall(r"(\d+)n (\d)", body)
    return [(int(time), int(level)) for time, level in pairs]


def level_at(points, time_ns):
    level = 0
    for time, value in points:
        if time > time_ns:
            break
        level = value
    return level


def test_stream_files_are_reproduced(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_stream_pattern.py"), "--out", str(tmp_path)], check=True)
    for name in ("stream_pattern.txt", "stream_chips.inc"):
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes()


def test_packet_is_the_reception_packet_after_the_gap():
    stream = decode.read_pattern(CASES / "stream_pattern.txt")
    packet = decode.read_pattern(CASES / "rx_pattern.txt")
    assert (stream.preamble, stream.payload, stream.chip_ns) == (packet.preamble, packet.payload, packet.chip_ns)
    # t0_ns is the first 1,500 bits' end, and the bench adds the further stream and the gap
    assert stream.t0_ns == 2000 + 1500 * 400


def test_stream_and_packet_levels():
    stream = pwl_points("vstream")
    packet_points = pwl_points("vchips")
    for points in (stream, packet_points):
        times = [time for time, _ in points]
        assert times == sorted(times)

    # one light chip a bit, 1,500 bits from 2 us, then dark
    stream_light = sum(level_at(stream, 2000 + index * 200 + 100) for index in range(3000))
    assert stream_light == 1500
    assert level_at(stream, 602100) == 0 and stream[-1][1] == 0

    # the packet is dark until the first block's end, which its td then delays
    packet = decode.read_pattern(CASES / "stream_pattern.txt")
    assert all(level_at(packet_points, time) == 0 for time in range(0, 602000, 500))
    sent = [level_at(packet_points, packet.t0_ns + index * 200 + 100) for index in range(len(packet.chips))]
    assert sent == packet.chips
    assert level_at(packet_points, packet.t0_ns + len(packet.chips) * 200 + 100) == 0


def source_delay(text, source):
    # The td after a source's points, or None
    body = re.search(rf"^{source} .*?^\+ \)([^\n]*)$", text, re.S | re.M)
    delay = body.group(1).strip()
    return delay[len("td="):] if delay else None


def test_blocks_are_at_their_times_and_the_packet_is_delayed_by_its_td():
    text = (CASES / "stream_chips.inc").read_text()
    for source in ("vstream", "vmore1", "vmore2"):
        assert source_delay(text, source) is None
    assert source_delay(text, "vchips") == "{td}"
    subcircuit = re.search(r"^\.subckt stream_packet ([^\n]*)$.*?^\.ends stream_packet$", text, re.S | re.M)
    assert subcircuit.group(1) == "pd isig=1u td=0"
    assert "gchips 0 pd chips 0 {isig}" in subcircuit.group(0)


def chip_levels(points, start_ns, count):
    return [level_at(points, start_ns + index * 200 + 100) for index in range(count)]


def test_later_blocks_follow_the_stream():
    first, second, third = pwl_points("vstream"), pwl_points("vmore1"), pwl_points("vmore2")
    for points, start, bits in ((first, 2000, 1500), (second, 602000, 1500), (third, 1202000, 3000)):
        levels = chip_levels(points, start, 2 * bits)
        # Manchester: each bit is one light and one dark chip, and the block is dark outside its bits
        assert all(levels[index] != levels[index + 1] for index in range(0, 2 * bits, 2))
        assert all(level_at(points, time) == 0 for time in range(0, start, 500))
        assert level_at(points, start + 2 * bits * 200 + 100) == 0 and points[-1][1] == 0

