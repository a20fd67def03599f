import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honpixelreceiver import gmid  # noqa: E402
from honpixelreceiver.gmid import GmidError, lookup  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "gmid_known"
BAD = CASES / "gmid_bad"


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "honpixelreceiver.gmid", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# Known answers from the hand-made table

def test_gmid_lookup_interpolates_on_falling_side():
    row = lookup("nfet_01v8_lvt", 1, "tt", gm_id=15, table_dir=KNOWN)
    assert row["vgs"] == pytest.approx(0.55, abs=1e-9)
    assert row["vds"] == pytest.approx(0.5)
    assert row["l_um"] == pytest.approx(1)
    assert row["gm_id"] == pytest.approx(15)
    assert row["id_per_um"] == pytest.approx(math.sqrt(1e-6 * 1e-5), rel=1e-9)
    assert row["gm_gds"] == pytest.approx(45)
    assert row["ft_hz"] == pytest.approx(math.sqrt(3e9 * 3e10), rel=1e-9)
    assert row["vth"] == pytest.approx(0.455)
    assert row["vdsat"] == pytest.approx(0.10)


def test_gmid_below_peak_is_never_used():
    # 23 is met on the rising side at 0.275 V as well; only 0.35 V is right
    row = lookup("nfet_01v8_lvt", 1, "tt", gm_id=23, table_dir=KNOWN)
    assert row["vgs"] == pytest.approx(0.35)
    assert row["id_per_um"] == pytest.approx(math.sqrt(1e-8 * 1e-7), rel=1e-9)
    assert lookup("nfet_01v8_lvt", 1, "tt", gm_id=21, table_dir=KNOWN)["vgs"] == pytest.approx(0.425)


def test_gmid_range_ends_are_inclusive():
    assert lookup("nfet_01v8_lvt", 1, "tt", gm_id=24, table_dir=KNOWN)["vgs"] == pytest.approx(0.30)
    assert lookup("nfet_01v8_lvt", 1, "tt", gm_id=8, table_dir=KNOWN)["vgs"] == pytest.approx(0.70)


def test_gmid_lookup_picks_drain_voltage_and_length():
    low_drain = lookup("nfet_01v8_lvt", 1, "tt", gm_id=16, vds=0.2, table_dir=KNOWN)
    assert low_drain["vgs"] == pytest.approx(0.55)
    assert low_drain["gm_gds"] == pytest.approx(8.5)
    assert low_drain["vds"] == pytest.approx(0.2)

    long_channel = lookup("nfet_01v8_lvt", 2, "tt", gm_id=16, table_dir=KNOWN)
    assert long_channel["vgs"] == pytest.approx(0.50)
    assert long_channel["id_per_um"] == pytest.approx(5e-7)
    assert long_channel["gm_gds"] == pytest.approx(120)


def test_vgs_lookup():
    row = lookup("nfet_01v8_lvt", 1, "tt", vgs=0.55, table_dir=KNOWN)
    assert row["gm_id"] == pytest.approx(15)
    assert row["id_per_um"] == pytest.approx(math.sqrt(1e-6 * 1e-5), rel=1e-9)
    assert lookup("nfet_01v8_lvt", 1, "tt", vgs=0.2, table_dir=KNOWN)["gm_id"] == pytest.approx(20)
    assert lookup("nfet_01v8_lvt", 1, "tt", vgs=0.7, table_dir=KNOWN)["gm_id"] == pytest.approx(8)


def test_kit_prefix_is_accepted():
    row = lookup("sky130_fd_pr__nfet_01v8_lvt", 1, "tt", gm_id=15, table_dir=KNOWN)
    assert row["vgs"] == pytest.approx(0.55)


def test_hump_band_is_refused_and_outside_it_is_unique():
    with pytest.raises(GmidError, match="several VGS"):
        lookup("pfet_01v8", 1, "tt", gm_id=17.2, table_dir=KNOWN)
    assert lookup("pfet_01v8", 1, "tt", gm_id=16, table_dir=KNOWN)["vgs"] == pytest.approx(0.96)
    assert lookup("pfet_01v8", 1, "tt", gm_id=19, table_dir=KNOWN)["vgs"] == pytest.approx(0.7 + 0.1 / 3)


# Refusals

@pytest.mark.parametrize("arguments, message", [
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", gm_id=24.1), "outside the table"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", gm_id=7.9), "outside the table"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", gm_id=float("nan")), "outside the table"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", vgs=0.75), "outside the table"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", vgs=0.1), "outside the table"),
    (dict(device="nfet_01v8_lvt", l_um=0.5, corner="tt", gm_id=15), "no L 0.5"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", gm_id=15, vds=0.9), "no VDS 0.9"),
    (dict(device="nfet_01v8_hvt", l_um=1, corner="tt", gm_id=15), "unknown device"),
    (dict(device="nokit_nfet", l_um=1, corner="tt", gm_id=15), "unknown device"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="sf", gm_id=15), "unknown corner"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="ss_cold", gm_id=15), "no table"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt"), "exactly one"),
    (dict(device="nfet_01v8_lvt", l_um=1, corner="tt", gm_id=15, vgs=0.5), "exactly one"),
])
def test_lookup_refuses(arguments, message):
    with pytest.raises(GmidError, match=message):
        lookup(arguments.pop("device"), arguments.pop("l_um"), arguments.pop("corner"),
               table_dir=KNOWN, **arguments)


@pytest.mark.parametrize("device, corner, message", [
    ("nfet_01v8_lvt", "tt", "not a number"),
    ("nfet_01v8_lvt", "ss_cold", "7 fields"),
    ("nfet_01v8_lvt", "ss_hot", "header"),
    ("nfet_01v8_lvt", "ff_hot", "empty"),
    ("nfet_01v8", "tt", "no rows"),
    ("pfet_01v8", "tt", "no table"),
])
def test_bad_tables_are_refused(device, corner, message):
    with pytest.raises(GmidError, match=message):
        lookup(device, 1, corner, gm_id=15, table_dir=BAD)


# Command line

def test_cli_prints_the_row():
    result = run_cli("lookup", "nfet_01v8_lvt", "--l", "1", "--corner", "tt", "--gmid", "15",
                     "--tables", str(KNOWN))
    assert result.returncode == 0, result.stderr
    assert "vgs        0.5500 V" in result.stdout
    assert "3.162e-06 A/um" in result.stdout
    assert "gm_gds     45" in result.stdout

    by_gate = run_cli("lookup", "nfet_01v8_lvt", "--l", "1", "--corner", "tt", "--vgs", "0.55",
                      "--vds", "0.5", "--tables", str(KNOWN))
    assert by_gate.returncode == 0, by_gate.stderr
    assert "gm_id      15 1/V" in by_gate.stdout


@pytest.mark.parametrize("arguments", [
    ("nfet_01v8_lvt", "--l", "1", "--corner", "tt", "--gmid", "40", "--tables", str(KNOWN)),
    ("nfet_01v8_lvt", "--l", "3", "--corner", "tt", "--gmid", "15", "--tables", str(KNOWN)),
    ("nokit_nfet", "--l", "1", "--corner", "tt", "--gmid", "15", "--tables", str(KNOWN)),
    ("nfet_01v8_lvt", "--l", "1", "--corner", "hot", "--gmid", "15", "--tables", str(KNOWN)),
    ("nfet_01v8_lvt", "--l", "1", "--corner", "tt", "--gmid", "15", "--tables", str(BAD)),
    ("nfet_01v8_lvt", "--l", "1", "--corner", "ff_hot", "--gmid", "15", "--tables", str(BAD)),
])
def test_cli_fails_without_figures(arguments):
    result = run_cli("lookup", *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gmid: error:" in result.stderr


# Generator pieces, without ngspice

def test_deck_instances_and_mirroring():
    deck = gmid.deck_text("pfet_01v8_lvt", "ss_cold", "/pdk")
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in deck
    assert ".temp -40" in deck
    assert "vsource s 0 1.8" in deck
    assert "vgate s g 0" in deck
    assert "vdrain1 s d1 0.5" in deck
    assert ("xl0d0 d0 g s s sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58") in deck
    assert "@m.xl4d2.msky130_fd_pr__pfet_01v8_lvt[cgg]" in deck
    assert "dc vgate 0 1.8 0.01" in deck

    nmos = gmid.deck_text("nfet_01v8", "ff_hot", "/pdk")
    assert ".temp 125" in nmos and "sky130.lib.spice ff" in nmos
    assert "vgate g s 0" in nmos and "vdrain2 d2 s 0.9" in nmos


def test_sweep_rows_scaling():
    device = "nfet_01v8"
    gate = np.arange(gmid.SWEEP_POINTS) * gmid.SWEEP_STEP
    current = 1e-6 * np.exp(gate / 0.05) / np.exp(0.9 / 0.05)
    sweep = {"v-sweep": gate}
    for length_index in range(len(gmid.DEVICES[device][1])):
        for drain_index in range(3):
            instance = gmid.instance_name(length_index, drain_index)
            quantities = {"id": current, "gm": current / 0.05, "gds": current / 2.5,
                          "cgg": np.full_like(gate, 1e-14), "vth": np.full_like(gate, 0.7),
                          "vdsat": np.full_like(gate, 0.05)}
            for quantity, values in quantities.items():
                sweep[gmid.vector_name(device, instance, quantity)] = values

    rows = gmid.sweep_rows(device, sweep)
    row = next(row for row in rows if row[0] == 1 and row[1] == 0.5 and abs(row[2] - 0.9) < 1e-9)
    _, _, _, id_per_um, gm_id, gm_gds, ft_hz, vth, vdsat = row
    assert id_per_um == pytest.approx(1e-6 / gmid.WIDTH_UM)
    assert gm_id == pytest.approx(20)
    assert gm_gds == pytest.approx(50)
    assert ft_hz == pytest.approx((1e-6 / 0.05) / (2 * math.pi * 1e-14))
    assert vth == pytest.approx(0.7) and vdsat == pytest.approx(0.05)
    assert all(row[3] >= gmid.CURRENT_FLOOR for row in rows)


# Committed tables

def committed(device, corner):
    return gmid.load_table(device, corner)


def test_committed_tables_are_complete_and_small():
    total = 0
    for device, (_, lengths) in gmid.DEVICES.items():
        for corner in gmid.CORNERS:
            path = gmid.table_path(device, corner)
            assert path.read_text().splitlines()[0] == gmid.HEADER
            table = committed(device, corner)
            assert sorted(np.unique(table["l_um"])) == pytest.approx(sorted(lengths))
            assert sorted(np.unique(table["vds"])) == pytest.approx(gmid.DRAIN_VOLTAGES)
            total += path.stat().st_size
    assert total < 1_000_000


def test_committed_nfet_lvt_weak_inversion():
    table = committed("nfet_01v8_lvt", "tt")
    curve = gmid.select_curve(table, "nfet_01v8_lvt", "tt", 1, 0.5)
    gate = np.interp(math.log(1e-7), np.log(curve["id_per_um"]), curve["vgs"])
    row = lookup("nfet_01v8_lvt", 1, "tt", vgs=float(gate))
    assert row["id_per_um"] == pytest.approx(1e-7, rel=0.02)
    assert 15 < row["gm_id"] < 28


@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_committed_threshold_order(device):
    cold = np.median(gmid.select_curve(committed(device, "ss_cold"), device, "ss_cold", 1, 0.5)["vth"])
    typical = np.median(gmid.select_curve(committed(device, "tt"), device, "tt", 1, 0.5)["vth"])
    hot = np.median(gmid.select_curve(committed(device, "ff_hot"), device, "ff_hot", 1, 0.5)["vth"])
    assert cold > typical > hot


# Diode-connected W/L 2/1 at 2 uA, VGS from the architecture's hand figures
HAND_FIGURES = [
    ("nfet_01v8", "tt", 0.66), ("nfet_01v8", "ss_cold", 0.72), ("nfet_01v8", "ff_hot", 0.59),
    ("nfet_01v8_lvt", "tt", 0.55), ("nfet_01v8_lvt", "ss_cold", 0.61), ("nfet_01v8_lvt", "ff_hot", 0.48),
    ("pfet_01v8", "tt", 1.13), ("pfet_01v8", "ss_cold", 1.24), ("pfet_01v8", "ff_hot", 0.98),
    ("pfet_01v8_lvt", "tt", 0.62), ("pfet_01v8_lvt", "ss_cold", 0.81), ("pfet_01v8_lvt", "ff_hot", 0.39),
]


@pytest.mark.parametrize("device, corner, figure", HAND_FIGURES)
def test_committed_tables_match_hand_figures(device, corner, figure):
    # The figures hold at VDS = VGS, so the nearer of the swept VDS is used.
    drain = min(gmid.DRAIN_VOLTAGES, key=lambda vds: abs(vds - figure))
    curve = gmid.select_curve(committed(device, corner), device, corner, 1, drain)
    gate = np.interp(math.log(1e-6), np.log(curve["id_per_um"]), curve["vgs"])
    assert gate == pytest.approx(figure, abs=0.015)
