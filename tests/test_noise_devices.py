"""honpixelreceiver.noise_devices on small generator files with known totals."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from honpixelreceiver import noise_devices as nd

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_devices"


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "honpixelreceiver.noise_devices", "post", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def copy_case(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)
    return folder


# Grouping

@pytest.mark.parametrize("name, instance, kind, group", [
    ("m.xdut.xcore.xtia.xs1.xmn3.msky130_fd_pr__nfet_01v8_lvt.id", "xtia.xs1.xmn3", "id", "stage 1 input"),
    ("m.xdut.xcore.xtia.xs1b.xmn2.msky130_fd_pr__nfet_01v8_lvt.id", "xtia.xs1b.xmn2", "id", "stage 1 input"),
    ("m.xdut.xcore.xtia.xs1b.xms1.msky130_fd_pr__pfet_01v8_lvt.id", "xtia.xs1b.xms1", "id", "stage 1 shunt"),
    ("m.xdut.xcore.xtia.xs1.xmd2.msky130_fd_pr__pfet_01v8_lvt.1overf", "xtia.xs1.xmd2", "1overf", "stage 1 diode"),
    ("m.xdut.xcore.xtia.xs1.xms1.msky130_fd_pr__pfet_01v8_lvt.id", "xtia.xs1.xms1", "id", "stage 1 shunt"),
    ("m.xdut.xcore.xtia.xs2.xmn1.msky130_fd_pr__nfet_01v8_lvt.id", "xtia.xs2.xmn1", "id", "stage 2"),
    ("m.xdut.xcore.xtia.xs3.xms2.msky130_fd_pr__pfet_01v8_lvt.rbpb", "xtia.xs3.xms2", "rbpb", "stage 3"),
    ("m.xdut.xcore.xtia.xmrf.msky130_fd_pr__nfet_01v8_lvt.id", "xtia.xmrf", "id", "Rf"),
    ("m.xdut.xcore.xtia.xmcs1.msky130_fd_pr__pfet_01v8_lvt.id", "xtia.xmcs1", "id", "shunt-gate generator"),
    ("m.xdut.xcore.xbias.xmnics.msky130_fd_pr__nfet_01v8_lvt.id", "xbias.xmnics", "id", "shunt-gate generator"),
    ("r.xdut.xcore.xbias.r.xrcs.rnoise_thermal", "xbias.xrcs", "body thermal", "shunt-gate filter resistor"),
    ("r.xdut.xcore.xbias.r.xrcs.rend2_thermal", "xbias.xrcs", "head thermal", "shunt-gate filter resistor"),
    ("m.xdut.xcore.xbias.xm1s.msky130_fd_pr__nfet_01v8_lvt.id", "xbias.xm1s", "id", "servo pair"),
    ("m.xdut.xcore.xbias.xm3s.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xm3s", "id", "servo mirror"),
    ("m.xdut.xcore.xbias.xm4s.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xm4s", "id", "servo output"),
    ("m.xdut.xcore.xbias.xmts4.msky130_fd_pr__nfet_01v8.id", "xbias.xmts4", "id", "servo tail"),
    ("m.xdut.xcore.xbias.xmpass3.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xmpass3", "id", "pass devices"),
    ("m.xdut.xcore.xbias.xmcr17.msky130_fd_pr__nfet_01v8.id", "xbias.xmcr17", "id", "rail reservoirs and tie"),
    ("r.xdut.xcore.xbias.r.xrzpass.rnoise_thermal", "xbias.xrzpass", "body thermal", "servo zero resistor"),
    ("m.xdut.xcore.xbias.xreplica.xmn2.msky130_fd_pr__nfet_01v8_lvt.id", "xbias.xreplica.xmn2", "id", "replica"),
    ("m.xdut.xcore.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xmpa", "id", "replica"),
    ("m.xdut.xcore.xbias.xmpq7.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xmpq7", "id", "reference"),
    ("m.xdut.xcore.xbias.xmnref1.msky130_fd_pr__nfet_01v8.id", "xbias.xmnref1", "id", "reference"),
    ("m.xdut.xcore.xbias.xmtc4.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xmtc4", "id", "ambient canceller"),
    ("r.xdut.xcore.xbias.r.xrtie2.rnoise_thermal", "xbias.xrtie2", "body thermal", "rail reservoirs and tie"),
    ("rhold_thermal", "rhold", "thermal", "testbench"),
    ("m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xm3r", "id", "Rf replica loop"),
    ("r.xdut.xcore.xbias.r.xrref.rnoise_thermal", "xbias.xrref", "body thermal", "Rf replica loop"),
    ("m.xdut.xcore.xpost.xma1.msky130_fd_pr__nfet_01v8_lvt.id", "xpost.xma1", "id", "post amplifier"),
    ("m.xdut.xcore.xbias.xmnppa.msky130_fd_pr__nfet_01v8.id", "xbias.xmnppa", "id", "post amplifier"),
    ("m.xdut.xcore.xtia.xmsink.msky130_fd_pr__nfet_01v8_lvt.id", "xtia.xmsink", "id", "ambient sink"),
    ("m.xdut.xcore.xtia.xmclamp.msky130_fd_pr__pfet_01v8_lvt.id", "xtia.xmclamp", "id", "swing clamp"),
    ("m.xdut.xcore.xbias.xmclr40.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xmclr40", "id", "swing clamp gate"),
    ("m.xdut.xcore.xbias.xmcr16.msky130_fd_pr__nfet_01v8.id", "xbias.xmcr16", "id", "rail reservoirs and tie"),
    ("m.xdut.xcore.xbias.xm2c1.msky130_fd_pr__pfet_01v8_lvt.id", "xbias.xm2c1", "id", "ambient canceller"),
    ("m.xdut.xcore.xinj.xmsw.msky130_fd_pr__pfet_01v8.id", "xinj.xmsw", "id", "injector"),
    ("m.xdut.xcore.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt.id", "xcmp.xm1", "id", "other"),
    ("m.xdut.xcore.xtia.xmc1.msky130_fd_pr__nfet_01v8_lvt.id", "xtia.xmc1", "id", "other"),
])
def test_grouping(name, instance, kind, group):
    assert nd.split_generator(name) == (instance, kind)
    assert nd.group_of(instance) == group


@pytest.mark.parametrize("name", [
    "m.xtia.xs1.xmn1.msky130_fd_pr__nfet_01v8_lvt.id",
    "m.xdut.xcore.xtia.xs1.xmn1.msky130_fd_pr__nfet_01v8_lvt.shot",
])
def test_unknown_name_fails(name):
    with pytest.raises(nd.NoiseDevicesError, match="not below xdut.xcore|unknown kind"):
        nd.split_generator(name)


def test_device_totals_are_not_generators():
    names = ["m.a.xm1.msky130_fd_pr__nfet_01v8", "m.a.xm1.msky130_fd_pr__nfet_01v8.id",
             "m.a.xm1.msky130_fd_pr__nfet_01v8.1overf", "r.a.r.xr.rnoise", "r.a.r.xr.rnoise_thermal"]
    expected = ["m.a.xm1.msky130_fd_pr__nfet_01v8.1overf", "m.a.xm1.msky130_fd_pr__nfet_01v8.id",
                "r.a.r.xr.rnoise_thermal"]
    assert nd.leaves(names) == expected
    assert nd.leaves(reversed(names)) == expected


# Sums and shares

def test_rail_groups_sum_to_the_model_s_terms():
    run = nd.read_run(CASES / "rail", "tt")
    nd.check(run)
    # pair 1.0, tail 0.25 and reference 0.75 of 4.5 (1e-18 A^2); stage 1 and the bench hold are not rail
    assert nd.rail_rms_na(run) == pytest.approx(math.sqrt(2.0), rel=1e-9)
    shares = {row[0]: row[1] for row in nd.group_shares(run)}
    assert shares["testbench"] == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert shares["servo tail"] == pytest.approx(0.5, rel=1e-9)


def test_every_rail_group_is_a_group_once():
    names = [group for group, _ in nd.GROUPS]
    assert set(nd.RAIL_GROUPS) <= set(names)
    assert len(set(names)) == len(names)


def test_known_run():
    run = nd.read_run(CASES / "known", "tt")
    nd.check(run)
    assert len(run.generators) == 7
    assert run.in_rms_na == pytest.approx(1e9 * math.sqrt(7e-18), rel=1e-9)
    assert run.out_rms_mv == pytest.approx(1e3 * math.sqrt(7e-7), rel=1e-9)
    assert run.sum_ratio == pytest.approx(1, abs=1e-9)
    assert run.input_sum_ratio == pytest.approx(1, abs=1e-9)
    assert run.description == "tt, 1.8 V, 27 C"
    assert nd.flicker_share(run) == pytest.approx(1 / 7, rel=1e-9)

    rows = nd.group_shares(run)
    assert [row[0] for row in rows] == ["stage 1 input", "Rf", "shunt-gate filter resistor"]
    assert [row[1] for row in rows] == pytest.approx([2.0, 1.5, math.sqrt(0.75)], rel=1e-9)
    assert [row[2] for row in rows] == pytest.approx([4 / 7, 2.25 / 7, 0.75 / 7], rel=1e-9)

    top = nd.top_generators(run, count=2)
    assert [(generator.instance, generator.kind) for generator, _, _ in top] == [("xtia.xs1.xmn1", "id"),
                                                                                ("xtia.xmrf", "id")]
    assert [rms for _, rms, _ in top] == pytest.approx([math.sqrt(3), 1.5], rel=1e-9)


def test_order_does_not_depend_on_the_file(tmp_path):
    folder = copy_case("known", tmp_path / "reversed")
    lines = (folder / "generators.txt").read_text().splitlines()
    (folder / "generators.txt").write_text("\n".join(reversed(lines)) + "\n")
    run = nd.read_run(folder, "tt")
    assert [row[0] for row in nd.group_shares(run)] == ["stage 1 input", "Rf", "shunt-gate filter resistor"]
    assert nd.top_generators(run, count=1)[0][0].instance == "xtia.xs1.xmn1"


def test_short_sum_fails():
    run = nd.read_run(CASES / "short", "tt")
    assert run.sum_ratio == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(nd.NoiseDevicesError, match="add up to 0.8000 of the output total"):
        nd.check(run)


def test_off_balance_fails(tmp_path):
    folder = copy_case("known", tmp_path / "off")
    (folder / "balance.txt").write_text("balance_mv -80\n")
    with pytest.raises(nd.NoiseDevicesError, match="off balance"):
        nd.check(nd.read_run(folder, "tt"))


# Post step

def test_post_prints_the_totals():
    result = run_post(CASES / "known")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["in_rms_na"] == pytest.approx(2.64575, rel=1e-5)
    assert values["out_rms_mv"] == pytest.approx(0.83666, rel=1e-5)
    assert values["sum_ratio"] == pytest.approx(1, abs=1e-6)
    assert values["balance_mv"] == pytest.approx(1.5)


def test_post_fails_when_short():
    result = run_post(CASES / "short")
    assert result.returncode == 1
    assert "add up to 0.8000" in result.stderr


def test_post_fails_on_garbled_file():
    result = run_post(CASES / "garbled")
    assert result.returncode == 1
    assert "generators.txt:7: not a noise total" in result.stderr


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "generators.txt: no such file" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("inoise_total = 7.0000000000e-18\n", ""), "no inoise_total"),
    (lambda text: text.replace("= 2.2500000000e-07", "= nan"), "is not a noise power"),
    (lambda text: text.replace("= 3.0000000000e-07", "= -3.0e-07"), "is not a noise power"),
    (lambda text: text.replace("= 3.0000000000e-07", "= 3.0e-07x"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if "nfet" not in line and "rnoise" not in line),
     "no generator"),
    (lambda text: "", "no onoise_total"),
])
def test_bad_values_fail(tmp_path, change, message):
    path = tmp_path / "generators.txt"
    path.write_text(change((CASES / "known" / "generators.txt").read_text()))
    with pytest.raises(nd.NoiseDevicesError, match=message):
        nd.read_values(path)


def test_balance_garbled_fails(tmp_path):
    folder = copy_case("known", tmp_path / "balance")
    (folder / "balance.txt").write_text("balance_mv\n")
    with pytest.raises(nd.NoiseDevicesError, match="expected 'balance_mv VALUE'"):
        nd.read_run(folder, "tt")


# Record

def test_record(tmp_path):
    for corner in ("tt", "ss_hot"):
        copy_case("known", tmp_path / "runs" / corner / "spec" / nd.BENCH / corner)
    out = tmp_path / "noise.md"
    assert nd.main(["record", "--root", str(tmp_path / "runs"), "--corners", "tt", "ss_hot",
                    "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("Generated by `make noise-devices`")
    assert text.count("| stage 1 input | 2.000 | 57.1 |") == 2
    assert text.index("| stage 1 input | 2.000") < text.index("| Rf | 1.500 | 32.1 |")
    assert "reads 2.65 nA rms at the input" in text
    assert "make 0.00 nA rms together" in text
    assert "from the schematic at tt and ss_hot," in text
    assert "--corner ss_hot -j 1 --samples 0" in text


def test_record_fails_on_a_missing_corner(tmp_path):
    copy_case("known", tmp_path / "runs" / "tt" / "spec" / nd.BENCH / "tt")
    out = tmp_path / "noise.md"
    assert nd.main(["record", "--root", str(tmp_path / "runs"), "--corners", "tt", "ss_hot",
                    "--out", str(out)]) == 1
    assert not out.exists()
