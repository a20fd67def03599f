"""honpixelreceiver.droop on synthetic droop runs with known figures."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honpixelreceiver import droop

ROOT = Path(__file__).resolve().parents[1]

T0_NS = 1000.0
CHIP_NS = 200.0
EDGE_NS = 5.0
# lone chips, then the two-chip light run, the first dark chip and one light chip
CHIPS = [1, 0, 1, 0, 0, 1, 1, 0, 1, 0]
FIRST_DARK_NS = T0_NS + 7 * CHIP_NS + EDGE_NS / 2
END_NS = 3600.0

VDD = 1.8
VOUT_DARK = 0.55
VOUT_LIGHT = 0.2
VTIA3 = 1.1
FREQUENCY = np.logspace(1, 9, 401)


def sent_edges(chips=CHIPS):
    edges, level = [], 0
    for index, chip in enumerate(chips + [0]):
        if chip != level:
            edges.append((T0_NS + index * CHIP_NS + EDGE_NS / 2, chip))
            level = chip
    return edges


def pwl(time_ns, edges, low, high, rise_delay, fall_delay, ramp):
    """A level that moves from low to high (light) ramp ns long, delay ns after each edge."""
    points_t, points_v = [0.0], [low]
    for time, level in edges:
        delay = rise_delay if level else fall_delay
        start = time + delay - ramp / 2
        points_t += [start, start + ramp]
        points_v += [points_v[-1], high if level else low]
    points_t.append(time_ns[-1] + 1)
    points_v.append(points_v[-1])
    return np.interp(time_ns, points_t, points_v)


def run_table(rise_delay=60.0, fall_delay=20.0, inverted=False, rxd_chips=None, vout_delay=10.0,
              vout_ramp=40.0, dips=((2100.0, 1.0), (2300.0, 0.9)), chips=CHIPS, end_ns=END_NS):
    time_ns = np.arange(0.0, end_ns + 0.5, 0.5)
    edges = sent_edges(chips)
    chip_level = pwl(time_ns, edges, 0.0, 1.0, 0.0, 0.0, EDGE_NS)
    low, high = (VDD, 0.0) if inverted else (0.0, VDD)
    received = sent_edges(rxd_chips) if rxd_chips else edges
    rxd = pwl(time_ns, received, low, high, rise_delay, fall_delay, 2.0)
    vout = pwl(time_ns, edges, VOUT_DARK, VOUT_LIGHT, vout_delay + vout_ramp / 2,
               vout_delay + vout_ramp / 2, vout_ramp)
    vtia3 = np.full_like(time_ns, VTIA3)
    for centre, level in dips:
        vtia3 = np.minimum(vtia3, np.interp(time_ns, [centre - 50, centre, centre + 50],
                                            [VTIA3, level, VTIA3]))
    return np.column_stack([time_ns * 1e-9, rxd, np.full_like(time_ns, VDD), vout, vtia3,
                            chip_level])


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * math.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def write_run(folder, table, hold=0.9, ratio=None, balance="12.5"):
    rows = [" ".join(droop.HEADER)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "droop.txt").write_text("\n".join(rows) + "\n")
    (folder / "hold.txt").write_text(f"vtia3_op_v {hold}\n")
    if ratio is None:
        ratio = two_pole(1000, 1e3, 3e6)
    loop_rows = ["frequency tre tim"] + [f"{f:.9e} {t.real:.9e} {t.imag:.9e}"
                                         for f, t in zip(FREQUENCY, ratio)]
    (folder / "loop.txt").write_text("\n".join(loop_rows) + "\n")
    (folder / "balance.txt").write_text(f"balance_mv {balance}\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "honpixelreceiver.droop", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def measured(folder, **options):
    hold = options.pop("hold", 0.9)
    write_run(folder, run_table(**options), hold=hold)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stderr


# Known answers

def test_known_run(tmp_path):
    values, errors = measured(tmp_path)
    assert values["first_dark_width_ns"] == pytest.approx(240.0, abs=0.5)
    assert values["first_dark_pwd"] == pytest.approx(20.0, abs=0.25)
    assert values["recovery_ns"] == pytest.approx(30.0, abs=0.5)
    assert values["vtia3_min_v"] == pytest.approx(0.9, abs=1e-6)
    assert values["vtia3_sag_mv"] == pytest.approx(200.0, abs=0.01)
    assert values["balance_mv"] == 12.5
    assert errors == ""


def test_margin_is_the_loop_module_reading(tmp_path):
    values, _ = measured(tmp_path)
    pm, crossover, gain = droop.loop.margin(FREQUENCY, two_pole(1000, 1e3, 3e6))
    assert values["pm_deg"] == pytest.approx(pm, abs=1e-4)
    assert values["crossover_hz"] == pytest.approx(crossover, rel=1e-5)
    assert values["gain_lf_db"] == pytest.approx(gain, abs=1e-4)
    assert 65 < pm < 80  # a 3 MHz pole against a 1 MHz crossover


def test_doubled_delay_doubles_the_error(tmp_path):
    values, _ = measured(tmp_path, rise_delay=120.0, fall_delay=20.0)
    assert values["first_dark_width_ns"] == pytest.approx(300.0, abs=0.5)
    assert values["first_dark_pwd"] == pytest.approx(50.0, abs=0.25)


def test_rise_more_than_a_chip_late(tmp_path):
    values, _ = measured(tmp_path, rise_delay=210.0, fall_delay=20.0)
    assert values["first_dark_width_ns"] == pytest.approx(390.0, abs=0.5)
    assert values["first_dark_pwd"] == pytest.approx(95.0, abs=0.25)


def test_short_pulse_reads_positive_error(tmp_path):
    values, _ = measured(tmp_path, rise_delay=20.0, fall_delay=60.0)
    assert values["first_dark_width_ns"] == pytest.approx(160.0, abs=0.5)
    assert values["first_dark_pwd"] == pytest.approx(20.0, abs=0.25)


def test_slow_recovery(tmp_path):
    values, _ = measured(tmp_path, vout_delay=20.0, vout_ramp=80.0)
    assert values["recovery_ns"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("dips", [((2100.0, 1.0), (2300.0, 0.9)), ((2100.0, 0.9), (2300.0, 1.0))])
def test_lowest_vtia3_in_both_orders(tmp_path, dips):
    values, _ = measured(tmp_path, dips=dips)
    assert values["vtia3_min_v"] == pytest.approx(0.9, abs=1e-6)


def test_vtia3_after_the_first_dark_chip_is_left_out(tmp_path):
    values, _ = measured(tmp_path, dips=((2300.0, 0.95), (FIRST_DARK_NS + 300.0, 0.8)), hold=0.95)
    assert values["vtia3_min_v"] == pytest.approx(0.95, abs=1e-6)


# A lost chip fails the row

def test_inverted_rxd_is_unmeasurable(tmp_path):
    values, errors = measured(tmp_path, inverted=True)
    assert "first_dark_pwd" not in values
    assert "first_dark_width_ns" not in values
    assert "already low" in errors


def test_lost_dark_chip_is_unmeasurable(tmp_path):
    values, errors = measured(tmp_path, rxd_chips=CHIPS[:7] + [1] + CHIPS[8:])
    assert "first_dark_pwd" not in values
    assert "edges [fall]" in errors


def test_glitch_in_the_dark_chip_is_unmeasurable(tmp_path):
    table = run_table()
    time_ns = table[:, 0] * 1e9
    glitch = (time_ns > FIRST_DARK_NS + 100) & (time_ns < FIRST_DARK_NS + 110)
    table[glitch, 1] = VDD
    write_run(tmp_path, table)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "first_dark_pwd" not in figures(result.stdout)
    assert "edges [fall rise fall rise" in result.stderr


def test_vout_that_stays_low_gives_no_recovery(tmp_path):
    values, errors = measured(tmp_path, vout_delay=160.0, vout_ramp=100.0)
    assert "recovery_ns" not in values
    assert "no recovery_ns" in errors


# Broken runs

def failed(folder):
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


@pytest.mark.parametrize("name", ["droop.txt", "hold.txt", "loop.txt", "balance.txt"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path, run_table())
    (tmp_path / name).unlink()
    assert f"{name}: no such file" in failed(tmp_path)


def test_loop_at_another_bias(tmp_path):
    write_run(tmp_path, run_table(), hold=1.1)
    assert "not at the burst's lowest" in failed(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("v(vtia3)", "v(vtia)"), "header"),
    (lambda text: text.replace("e-06 ", "e-06x ", 1), "not a number"),
    (lambda text: text.rstrip("\n"), "truncated"),
    (lambda text: text[:text.rindex(" ")] + "\n", "columns"),
    (lambda text: "", "empty"),
])
def test_garbled_waveform(tmp_path, change, message):
    write_run(tmp_path, run_table())
    path = tmp_path / "droop.txt"
    path.write_text(change(path.read_text()))
    assert message in failed(tmp_path)


@pytest.mark.parametrize("text", ["vtia3_op_v\n", "vtia3_op_v one\n", "balance_mv 0.9\n", "vtia3_op_v nan\n"])
def test_garbled_hold(tmp_path, text):
    write_run(tmp_path, run_table())
    (tmp_path / "hold.txt").write_text(text)
    assert "hold.txt" in failed(tmp_path)


def test_stream_without_light_run(tmp_path):
    write_run(tmp_path, run_table(chips=[1, 0, 1, 0, 1, 0]))
    assert "no light run" in failed(tmp_path)


def test_waveform_that_stops_early(tmp_path):
    write_run(tmp_path, run_table(end_ns=FIRST_DARK_NS + 500.0))
    assert "does not cover" in failed(tmp_path)


def test_no_run_folder():
    result = subprocess.run([sys.executable, "-m", "honpixelreceiver.droop"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "no run folder" in result.stderr
