"""honpixelreceiver.loop on return ratios with a known margin."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honpixelreceiver import loop

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(2, 9, 701)


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * math.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def exact_margin(dc_gain, first_pole, second_pole):
    # |T| = 1 solved on a fine grid, margin = 180 - both pole lags
    grid = np.logspace(2, 10, 2_000_001)
    gain = dc_gain / np.sqrt((1 + (grid / first_pole) ** 2) * (1 + (grid / second_pole) ** 2))
    crossing = grid[np.argmin(np.abs(gain - 1))]
    lag = math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    return 180 - lag, crossing


def write_run(folder, ratio, balance="0", frequency=FREQUENCY):
    rows = ["frequency tre tim"] + [f"{f:.9e} {t.real:.9e} {t.imag:.9e}" for f, t in zip(frequency, ratio)]
    (folder / "loop.txt").write_text("\n".join(rows) + "\n")
    (folder / "balance.txt").write_text(f"balance_mv {balance}\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "honpixelreceiver.loop", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("second_pole", [1e6, 3e6, 20e6])
def test_two_pole_margin(second_pole):
    pm, crossover, gain = loop.margin(FREQUENCY, two_pole(1000, 1e3, second_pole))
    expected_pm, expected_crossover = exact_margin(1000, 1e3, second_pole)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert gain == pytest.approx(60 - 10 * math.log10(1.01), abs=0.01)  # first point is 100 Hz


def three_crossings(first_margin, later_margin):
    """|T| falls through 1 at 10 kHz, rises through it near 316 kHz and falls again near
    3.16 MHz; the phase starts at 0 and holds -(180 - margin) around each crossing."""
    f = FREQUENCY
    magnitude = np.where(f < 1e5, 1e4 / f, np.where(f < 1e6, 0.1 * (f / 1e5) ** 2, 10 * (1e6 / f) ** 2))
    points = [1e2, 2e3, 2e5, 2.5e5, 1e9]
    angles = [0, -(180 - first_margin), -(180 - first_margin), -(180 - later_margin), -(180 - later_margin)]
    phase = np.interp(np.log10(f), np.log10(points), angles)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_margin, later_margin", [(80.0, 30.0), (30.0, 80.0)])
def test_worst_crossing_picked_in_both_orders(first_margin, later_margin):
    pm, crossover, _ = loop.margin(FREQUENCY, three_crossings(first_margin, later_margin))
    assert pm == pytest.approx(30.0, abs=0.05)
    if first_margin < later_margin:
        assert crossover == pytest.approx(1e4, rel=0.01)
    else:
        assert crossover == pytest.approx(10 ** 5.5, rel=0.01)


def test_right_half_plane_turn_is_read_on_wrapped_phase():
    ratio = two_pole(1000, 1e3, 20e6) * np.exp(2j * math.pi)  # a whole extra turn changes nothing
    pm, _, _ = loop.margin(FREQUENCY, ratio)
    expected, _ = exact_margin(1000, 1e3, 20e6)
    assert pm == pytest.approx(expected, abs=0.3)


def test_no_crossing_has_no_margin():
    with pytest.raises(loop.NoMargin, match=r"never crosses unity from 100 to 1e\+09 Hz \(-6.0 to -6.0 dB\)"):
        loop.margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def test_positive_feedback_has_no_margin():
    with pytest.raises(loop.NoMargin, match=r"not negative feedback at 100 Hz \(T = -990 \+ 99j\)"):
        loop.margin(FREQUENCY, -two_pole(1000, 1e3, 20e6))


def test_crossing_without_feedback_sign_has_no_margin():
    # the sign test comes first, so a loop that crosses unity still gives no margin
    with pytest.raises(loop.NoMargin, match="not negative feedback"):
        loop.margin(FREQUENCY, -three_crossings(80.0, 30.0))


def test_cli_prints_figures(tmp_path):
    write_run(tmp_path, two_pole(1000, 1e3, 20e6), balance="1.5")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected, _ = exact_margin(1000, 1e3, 20e6)
    assert values["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert values["balance_mv"] == 1.5


def test_cli_off_balance_prints_no_figure(tmp_path):
    write_run(tmp_path, two_pole(1000, 1e3, 20e6), balance="-60")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "-60.0 mV off balance" in result.stderr


@pytest.mark.parametrize("ratio, reason", [
    (np.full(len(FREQUENCY), 0.5 + 0j), "|T| never crosses unity from 100 to 1e+09 Hz (-6.0 to -6.0 dB)"),
    (-two_pole(1000, 1e3, 20e6), "T is not negative feedback at 100 Hz"),
])
def test_cli_no_margin_prints_no_figure_and_the_reason(tmp_path, ratio, reason):
    write_run(tmp_path, ratio)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = [line for line in result.stderr.splitlines() if "error" in line]
    assert len(lines) == 1
    assert lines[0].startswith(f"loop: error: {reason}")
    assert lines[0].endswith(", so no margin is read")


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "garbled", "short", "balance"])
def test_cli_bad_input_prints_no_figure(tmp_path, damage):
    write_run(tmp_path, two_pole(1000, 1e3, 20e6))
    loop_file = tmp_path / "loop.txt"
    if damage == "missing":
        loop_file.unlink()
    elif damage == "empty":
        loop_file.write_text("")
    elif damage == "header":
        loop_file.write_text(loop_file.read_text().replace("frequency tre tim", "time v(a)"))
    elif damage == "garbled":
        lines = loop_file.read_text().splitlines()
        lines[5] = "1e3 abc 0"
        loop_file.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        lines = loop_file.read_text().splitlines()
        lines[7] = "1e3 0.5"
        loop_file.write_text("\n".join(lines) + "\n")
    elif damage == "balance":
        (tmp_path / "balance.txt").write_text("balance_mv nan-ish\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
