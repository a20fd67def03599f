"""Tests of the stream benches' chips: the streams, and the packet that each bench delays by its parameters."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import decode  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pwl_points(source, include="stream_chips.inc"):
    # The points of one source of an include, by its name
    text = (CASES / include).read_text()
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
    for name in ("stream_pattern.txt", "stream_chips.inc", "stream_long_pattern.txt", "stream_long_chips.inc"):
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes()


def test_packet_is_the_reception_packet_after_the_gap():
    stream = decode.read_pattern(CASES / "stream_pattern.txt")
    packet = decode.read_pattern(CASES / "rx_pattern.txt")
    assert (stream.preamble, stream.payload, stream.chip_ns) == (packet.preamble, packet.payload, packet.chip_ns)
    # t0_ns is the stream's end, and the bench adds its gap
    assert stream.t0_ns == 2000 + 1500 * 400


def test_stream_and_packet_levels():
    stream = pwl_points("vstream")
    packet_points = pwl_points("vpacket")
    for points in (stream, packet_points):
        times = [time for time, _ in points]
        assert times == sorted(times)

    # one light chip a bit, 1,500 bits from 2 us, then dark
    stream_light = sum(level_at(stream, 2000 + index * 200 + 100) for index in range(3000))
    assert stream_light == 1500
    assert level_at(stream, 602100) == 0 and stream[-1][1] == 0

    # the packet is dark until the stream's end, which the bench delays by its gap
    packet = decode.read_pattern(CASES / "stream_pattern.txt")
    assert all(level_at(packet_points, time) == 0 for time in range(0, 602000, 500))
    sent = [level_at(packet_points, packet.t0_ns + index * 200 + 100) for index in range(len(packet.chips))]
    assert sent == packet.chips
    assert level_at(packet_points, packet.t0_ns + len(packet.chips) * 200 + 100) == 0


def test_packet_source_is_delayed_by_the_gap():
    text = (CASES / "stream_chips.inc").read_text()
    assert re.search(r"^vpacket packet 0 pwl\(", text, re.M)
    assert re.search(r"^\+ \) td=\{gap\}$", text, re.M)
    assert "td=" not in re.search(r"^vstream .*?^\+ \)", text, re.S | re.M).group(0)


# The long stream

def chip_levels(points, start_ns, count):
    return [level_at(points, start_ns + index * 200 + 100) for index in range(count)]


def test_long_stream_begins_with_the_stream():
    short = pwl_points("vstream")
    long = pwl_points("vstream", "stream_long_chips.inc")
    assert chip_levels(long, 2000, 3000) == chip_levels(short, 2000, 3000)
    # 3,000 bits, one light chip a bit, then dark
    assert sum(chip_levels(long, 2000, 6000)) == 3000
    assert level_at(long, 1202100) == 0 and long[-1][1] == 0


def test_more_bits_follow_the_long_stream():
    more = pwl_points("vmore", "stream_long_chips.inc")
    assert all(level_at(more, time) == 0 for time in range(0, 1202000, 500))
    levels = chip_levels(more, 1202000, 6000)
    assert sum(levels) == 3000
    # Manchester: each bit is one light and one dark chip
    assert all(levels[index] != levels[index + 1] for index in range(0, 6000, 2))
    assert level_at(more, 1202000 + 6000 * 200 + 100) == 0


def test_long_packet_is_the_reception_packet_after_the_stream():
    pattern = decode.read_pattern(CASES / "stream_long_pattern.txt")
    packet = decode.read_pattern(CASES / "rx_pattern.txt")
    assert (pattern.preamble, pattern.payload, pattern.chip_ns) == (packet.preamble, packet.payload, packet.chip_ns)
    assert pattern.t0_ns == 2000 + 3000 * 400
    points = pwl_points("vpacket", "stream_long_chips.inc")
    assert chip_levels(points, pattern.t0_ns, len(pattern.chips)) == pattern.chips


def test_long_sources_are_delayed_by_the_parameters():
    text = (CASES / "stream_long_chips.inc").read_text()
    for source, delay in (("vmore", "{more > 0 ? 0 : 1}"), ("vpacket", "{gap + more}")):
        body = re.search(rf"^{source} .*?^\+ \)([^\n]*)$", text, re.S | re.M)
        assert body.group(1) == f" td={delay}"
    assert "td=" not in re.search(r"^vstream .*?^\+ \)", text, re.S | re.M).group(0)
