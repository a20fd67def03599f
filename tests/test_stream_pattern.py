"""Tests of the stream bench's chips: the stream, the dark gap and the packet."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import decode  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pwl_points():
    text = (CASES / "stream_chips.inc").read_text()
    pairs = re.findall(r"(\d+)n (\d)", text)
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
    assert stream.t0_ns == 2000 + 1500 * 400 + 20000


def test_stream_gap_and_packet_levels():
    points = pwl_points()
    times = [time for time, _ in points]
    assert times == sorted(times)

    # one light chip a bit, 1,500 bits from 2 us, then dark until the packet
    stream_light = sum(level_at(points, 2000 + index * 200 + 100) for index in range(3000))
    assert stream_light == 1500
    assert all(level_at(points, time) == 0 for time in range(602100, 622000, 500))

    packet = decode.read_pattern(CASES / "stream_pattern.txt")
    sent = [level_at(points, packet.t0_ns + index * 200 + 100) for index in range(len(packet.chips))]
    assert sent == packet.chips
    assert level_at(points, packet.t0_ns + len(packet.chips) * 200 + 100) == 0
