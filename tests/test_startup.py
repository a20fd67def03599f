"""honpixelreceiver.startup on start-up waveforms with a known answer."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honpixelreceiver import startup

ROOT = Path(__file__).resolve().parents[1]
TIME = np.arange(0, 30e-6 + 1e-9, 10e-9)
FINALS = {"vdd": 1.8, "vtia": 1.1, "vtia3": 1.1, "vfb": 1.3, "vdc": 0.03, "trim": 0.68, "trim_base": 0.67}
RAMP_END = 2e-6  # vdd reaches 90% at 1.9 us


def supply():
    return np.clip((TIME - 1e-6) / 1e-6, 0, 1) * FINALS["vdd"]


def settling(final, start, tau):
    """Rises from 0 at start towards final with time constant tau."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def expected_us(final, start, tau):
    band = max(0.01 * final, 5e-3)
    return (start + tau * math.log(final / band) - 1.9e-6) * 1e6


def trim_approach(offset, start, tau):
    """Starts offset away from the final trim at start and decays towards it with tau."""
    held = np.where(TIME < start, offset, offset * np.exp(-(TIME - start) / tau))
    return FINALS["trim"] + held


def trim_expected_us(offset, start, tau):
    return (start + tau * math.log(abs(offset) / startup.TRIM_BAND) - 1.9e-6) * 1e6


def waves(trim=None, base=None, **override):
    nodes = {
        "vtia": settling(FINALS["vtia"], 3e-6, 0.5e-6),
        "vtia3": settling(FINALS["vtia3"], 3e-6, 0.8e-6),
        "vfb": settling(FINALS["vfb"], 2.5e-6, 0.4e-6),
        "vdc": np.full(len(TIME), 0.03),
    }
    nodes.update(override)
    table = {"time": TIME, startup.SUPPLY: supply()}
    table.update({startup.NODES[name]: values for name, values in nodes.items()})
    table[startup.TRIM] = trim_approach(-0.03, 2.5e-6, 1e-6) if trim is None else trim
    table[startup.TRIM_BASE] = np.full(len(TIME), FINALS["trim_base"]) if base is None else base
    return table


def measured(table, finals=FINALS):
    figures, missing = startup.settle(table, finals)
    assert missing == {}
    return figures


def test_known_settling_times():
    figures = measured(waves())
    assert figures["t90_us"] == pytest.approx(1.9, abs=0.011)
    assert figures["settle_vtia_us"] == pytest.approx(expected_us(1.1, 3e-6, 0.5e-6), abs=0.02)
    assert figures["settle_vtia3_us"] == pytest.approx(expected_us(1.1, 3e-6, 0.8e-6), abs=0.02)
    assert figures["settle_vdc_us"] == 0
    assert figures["settle_us"] == figures["settle_vtia3_us"]


def test_latest_node_picked_in_both_orders():
    slow_first = measured(waves(vtia=settling(1.1, 3e-6, 1.5e-6)))
    slow_last = measured(waves(vfb=settling(1.3, 2.5e-6, 1.5e-6)))
    assert slow_first["settle_us"] == slow_first["settle_vtia_us"]
    assert slow_last["settle_us"] == slow_last["settle_vfb_us"]
    assert slow_first["settle_us"] > expected_us(1.1, 3e-6, 0.8e-6) + 1


def test_band_is_one_percent_not_a_tenth():
    figures = measured(waves())
    # a 0.1% band would take tau * ln(1000) and a 10% band tau * ln(10)
    assert figures["settle_vtia_us"] == pytest.approx(3 - 1.9 + 0.5 * math.log(100), abs=0.02)


@pytest.mark.parametrize("override, finals, node, reason", [
    ({"vtia": settling(1.1, 3e-6, 20e-6)}, {}, "vtia", "vtia ends 2"),
    ({"vfb": settling(1.3, 2.5e-6, 0.4e-6) + np.where(TIME > 25e-6, (TIME - 25e-6) * 2e3, 0)}, {}, "vfb",
     "vfb still moves 10.0 mV in the last 5 us"),
    ({"vtia3": np.full(len(TIME), 1.79)}, {"vtia3": 1.79}, "vtia3", "vtia3 has its final value at 1.790 V, against a rail"),
])
def test_unsettled_drifting_and_stuck_nodes_are_not_measured(override, finals, node, reason):
    figures, missing = startup.settle(waves(**override), dict(FINALS, **finals))
    assert f"settle_{node}_us" not in figures and "settle_us" not in figures
    assert missing[f"settle_{node}_us"] == missing["settle_us"]
    assert missing["settle_us"][0].startswith(reason)
    assert "trim_settle_us" in figures


def test_every_unsettled_node_is_named():
    figures, missing = startup.settle(waves(vtia3=settling(1.1, 3e-6, 20e-6), vdc=settling(0.7, 2e-6, 30e-6)),
                                      dict(FINALS, vdc=0.7))
    assert [reason.split()[0] for reason in missing["settle_us"]] == ["vtia3", "vdc"]
    assert "settle_vtia_us" in figures and "settle_vfb_us" in figures


def test_sink_gate_off_counts_as_settled_but_on_does_not():
    off = measured(waves(vdc=0.15 * np.exp(-TIME / 3e-6)))
    assert off["settle_vdc_us"] == 0
    on = measured(waves(vdc=settling(0.7, 2e-6, 2e-6)), dict(FINALS, vdc=0.7))
    assert on["settle_vdc_us"] == pytest.approx(expected_us(0.7, 2e-6, 2e-6), abs=0.05)


def test_supply_that_never_rises_measures_nothing():
    table = waves()
    table[startup.SUPPLY] = np.full(len(TIME), 0.5)
    figures, missing = startup.settle(table, FINALS)
    assert figures == {}
    assert missing["settle_us"] == missing["trim_settle_us"] == ["vdd never reaches 90% of its final 1.800 V"]


def test_trim_known_settling_from_either_side():
    below = measured(waves(trim=trim_approach(-0.03, 2.5e-6, 1e-6)))
    above = measured(waves(trim=trim_approach(0.03, 2.5e-6, 1e-6)))
    expected = trim_expected_us(0.03, 2.5e-6, 1e-6)
    assert below["trim_settle_us"] == pytest.approx(expected, abs=0.02)
    assert above["trim_settle_us"] == pytest.approx(expected, abs=0.02)
    # a band of 3 or 12 mV would read 0.69 us more or less
    assert expected == pytest.approx(2.5 - 1.9 + math.log(5), abs=1e-9)


def test_trim_does_not_enter_settle_us():
    figures = measured(waves(trim=trim_approach(-0.3, 2.5e-6, 3e-6)))
    assert figures["trim_settle_us"] == pytest.approx(trim_expected_us(-0.3, 2.5e-6, 3e-6), abs=0.05)
    assert figures["settle_us"] == figures["settle_vtia3_us"]


def test_trim_walk_inside_band_is_settled_but_outside_is_not():
    walk = np.where(TIME > 10e-6, np.sin(2 * np.pi * (TIME - 10e-6) / 4e-6), 0)
    inside = measured(waves(trim=trim_approach(-0.03, 2.5e-6, 1e-6) + 0.8 * startup.TRIM_BAND * walk))
    outside = measured(waves(trim=trim_approach(-0.03, 2.5e-6, 1e-6) + 1.5 * startup.TRIM_BAND * walk))
    assert inside["trim_settle_us"] == pytest.approx(trim_expected_us(0.03, 2.5e-6, 1e-6), abs=0.02)
    assert outside["trim_settle_us"] > 25


def test_trim_following_its_base_is_no_offset():
    # a kick of post_tail_gate late in the run that the trim follows through its capacitor
    kick = np.where((TIME > 25e-6) & (TIME < 25.2e-6), 3 * startup.TRIM_BAND, 0.0)
    trim = trim_approach(-0.03, 2.5e-6, 1e-6)
    followed = measured(waves(trim=trim + kick, base=FINALS["trim_base"] + kick))
    alone = measured(waves(trim=trim + kick))
    assert followed["trim_settle_us"] == pytest.approx(trim_expected_us(0.03, 2.5e-6, 1e-6), abs=0.02)
    assert alone["trim_settle_us"] == pytest.approx(25.2 - 1.9, abs=0.02)


def test_trim_moving_against_a_still_base_is_an_offset():
    base = FINALS["trim_base"] + np.where(TIME > 20e-6, 2 * startup.TRIM_BAND, 0.0)
    figures, missing = startup.settle(waves(base=base), FINALS)
    assert "trim_settle_us" not in figures
    assert missing == {"trim_settle_us": ["the trim ends 12.0 mV from its final 10.0 mV against post_tail_gate"]}


@pytest.mark.parametrize("trim, final, reason", [
    (np.clip((TIME - 2e-6) * 5.5e3, 0, None), 0.68, "the trim ends 526.0 mV from its final 10.0 mV against post_tail_gate"),
    (np.zeros(len(TIME)), 0.0, "the trim has its final value at 0.000 V, against a rail"),
    (trim_approach(-0.03, 2.5e-6, 1e-6) + np.where(TIME > 29.9e-6, 2 * startup.TRIM_BAND, 0), 0.68,
     "the trim ends 12.0 mV from its final 10.0 mV against post_tail_gate"),
])
def test_trim_held_at_ground_or_off_at_the_end_is_not_measured(trim, final, reason):
    figures, missing = startup.settle(waves(trim=trim), dict(FINALS, trim=final))
    assert "trim_settle_us" not in figures
    assert missing == {"trim_settle_us": [reason]}
    assert "settle_us" in figures


def write_run(folder, table, finals=FINALS):
    names = ["time", startup.SUPPLY, *startup.NODES.values(), startup.TRIM, startup.TRIM_BASE]
    rows = [" ".join(names)] + [" ".join(f"{table[name][k]:.9e}" for name in names) for k in range(len(TIME))]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    (folder / "finals.txt").write_text("".join(f"{name} {value}\n" for name, value in finals.items()))


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "honpixelreceiver.startup", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    write_run(tmp_path, waves())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["settle_us"]) == pytest.approx(expected_us(1.1, 3e-6, 0.8e-6), abs=0.02)
    assert float(values["trim_settle_us"]) == pytest.approx(trim_expected_us(0.03, 2.5e-6, 1e-6), abs=0.02)


def test_cli_unsettled_prints_no_figure_and_the_reason(tmp_path):
    write_run(tmp_path, waves(vtia3=settling(1.1, 3e-6, 20e-6), vdc=settling(0.7, 2e-6, 30e-6)),
              dict(FINALS, vdc=0.7))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = [line for line in result.stderr.splitlines() if "error" in line]
    assert len(lines) == 1
    assert lines[0].startswith("startup: error: settle_us is not measured because vtia3 ends ")
    assert " and vdc ends " in lines[0]
    assert lines[0].endswith("(the run ends at 30 us)")
    assert "trim" not in lines[0]
    assert len(lines[0]) < 300


def test_cli_dead_supply_names_every_figure_once(tmp_path):
    table = waves()
    table[startup.SUPPLY] = np.full(len(TIME), 0.5)
    write_run(tmp_path, table)
    result = run_post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.strip() == ("startup: error: t90_us, settle_us and trim_settle_us are not measured because "
                                     "vdd never reaches 90% of its final 1.800 V (the run ends at 30 us)")


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "garbled", "final", "trim_column", "trim_final",
                                    "base_final"])
def test_cli_bad_input_prints_no_figure(tmp_path, damage):
    write_run(tmp_path, waves())
    wave_file = tmp_path / "startup.txt"
    if damage == "missing":
        wave_file.unlink()
    elif damage == "empty":
        wave_file.write_text("")
    elif damage == "header":
        wave_file.write_text(wave_file.read_text().replace("v(xdut.vfb)", "v(vfb)"))
    elif damage == "garbled":
        lines = wave_file.read_text().splitlines()
        lines[10] = lines[10].replace("e", "x", 1)
        wave_file.write_text("\n".join(lines) + "\n")
    elif damage == "final":
        (tmp_path / "finals.txt").write_text("vdd 1.8\nvtia 1.1\n")
    elif damage == "trim_column":
        lines = wave_file.read_text().splitlines()
        wave_file.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    elif damage == "trim_final":
        finals = {name: value for name, value in FINALS.items() if name != "trim"}
        (tmp_path / "finals.txt").write_text("".join(f"{name} {value}\n" for name, value in finals.items()))
    elif damage == "base_final":
        finals = {name: value for name, value in FINALS.items() if name != "trim_base"}
        (tmp_path / "finals.txt").write_text("".join(f"{name} {value}\n" for name, value in finals.items()))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
