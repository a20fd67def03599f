import hashlib
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import datasheet, decode, plots  # noqa: E402
from honpixelreceiver.datasheet import DatasheetError, Row, Value  # noqa: E402
from honpixelreceiver.decode import read_pattern  # noqa: E402
from honpixelreceiver.plots import PlotError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/pixel.toml"
MODEL = CASES / "model.json"
MODEL_LOG = CASES / "model_command.log"
COMPARE_LOG = CASES / "compare_command.log"
PATTERN = ROOT / "tests" / "cases" / "rx_pattern.txt"
# A model.json with the fields that later model benches add
LATER = {"sensitivity_1e9_na": 41.7,
         "chip_rate_curve": {"signal_a": [5e-9, 1e-8, 1.5e-8, 2e-8, 3e-8], "rate": [0.2, 0.04, 0.011, 2e-3, 3e-5]}}


def config():
    return datasheet.read_config(CONFIG, ROOT)


def lay_run(tmp_path, values=None, report=None):
    """A run folder of the made-up configuration, with its values.csv and report.json."""
    folder = tmp_path / "runs" / "pixel"
    (folder / "spec").mkdir(parents=True)
    if values is None:
        shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    else:
        (folder / "spec" / "values.csv").write_text(values)
    text = (CASES / "report.json").read_text()
    if report is not None:
        data = json.loads(text)
        data.update(report)
        text = json.dumps(data)
    (folder / "report.json").write_text(text)
    return folder


def read(tmp_path, **changes):
    lay_run(tmp_path, **changes)
    return datasheet.read_run(config(), tmp_path / "runs")


# Figures and tags

def test_known_values_give_known_rows_and_tags(tmp_path):
    found = [(figure.row.name, figure.corner, figure.tag, figure.worst.value if figure.values else None,
              figure.status) for figure in datasheet.figures(read(tmp_path))]
    assert found == [
        ("reception", "tt", "extracted core", 2.0, "missed"),
        ("reception", "ss_hot", "extracted core", 0.0, "met"),
        ("noise", "tt", "extracted core", 2.5, "met"),
        ("noise", "ss_hot", "extracted core", 5.0, "missed"),
        ("pm_tia", "tt", "extracted core", 55.0, "met"),
        ("pm_tia", "ss_hot", "extracted core", 48.0, "missed"),
        ("model_noise", "tt", "model", 9.1, "met"),
        ("model_noise", "ss_hot", "model", 12.5, "met"),
        ("logic_failures", "tt", "logic", 0.0, "met"),
        ("flow_setup_slow", "tt", "flow", 4.132, "met"),
        ("offset", "tt", "extracted core", -7.6, "missed (stretch)"),
        ("stretch_sensitivity", "", "model", None, "not measured (stretch)"),
        ("overload", "tt", "extracted core", 0.0, "met"),
        ("overload", "ss_hot", "extracted core", 0.0, "met"),
        ("power", "tt", "extracted core", 70.1, "met"),
        ("startup", "", "extracted core", None, "not measured"),
        ("stretch_4u", "tt", "extracted core", 54.0, "missed (stretch)"),
        ("stretch_4u", "ss_hot", "extracted core", 0.0, "met (stretch)"),
        ("offset_held", "tt", "extracted core", 12.4, "missed (stretch)"),
    ]


def test_run_without_layout_is_schematic(tmp_path):
    run = read(tmp_path, report={"inputs": {"benches/rx.sp": "0"}})
    tags = {figure.row.name: figure.tag for figure in datasheet.figures(run)}
    assert tags["reception"] == "schematic"
    assert tags["model_noise"] == "model"
    assert tags["logic_failures"] == "logic"


def test_schematic_netlist_column_is_schematic(tmp_path):
    text = (CASES / "values.csv").read_text().replace("noise,ss_hot,5.0,nA,configured", "noise,ss_hot,5.0,nA,schematic")
    tags = {(figure.row.name, figure.corner): figure.tag for figure in datasheet.figures(read(tmp_path, values=text))}
    assert tags[("noise", "ss_hot")] == "schematic"
    assert tags[("noise", "tt")] == "extracted core"


@pytest.mark.parametrize("row, values, worst", [
    (Row("a", "a", "rx.errors", max=0), [3.0, 5.0], 5.0),
    (Row("b", "b", "loop_tia.pm_deg", min=50), [60.0, 55.0], 55.0),
    (Row("c", "c", "trip.offset_mv", min=-3, max=3), [-7.6, 7.4], -7.6),
    (Row("d", "d", "trip.offset_mv", min=-3, max=3), [2.0, -2.5], -2.5),
])
def test_worst_in_both_orders(row, values, worst):
    for ordered in (values, values[::-1]):
        figure = datasheet.Figure(row, "tt", "extracted core", [Value(row.name, "tt", "", value, "") for value in ordered])
        assert figure.worst.value == worst


def test_status_on_the_limit_is_met():
    row = Row("a", "a", "noise.in_rms_na", max=4)
    assert datasheet.Figure(row, "tt", "x", [Value("a", "tt", "", 4.0, "")]).status == "met"
    assert datasheet.Figure(row, "tt", "x", [Value("a", "tt", "", 4.01, "")]).status == "missed"


@pytest.mark.parametrize("where, corner, condition", [
    ("ss_cold iamb=5e-07 isig=4e-08", "ss_cold", "iamb 500 nA, isig 40 nA"),
    ("ss_cold iamb=0.0 isig=1e-06", "ss_cold", "iamb 0 nA, isig 1000 nA"),
    ("tt iamb=0 isig=4e-08 sample 3", "tt", "iamb 0 nA, isig 40 nA, sample 3"),
    ("tt, 3sigma of 20 samples", "tt", "3sigma of 20 samples"),
    ("ff_hot", "ff_hot", ""),
])
def test_where_is_split(where, corner, condition):
    assert datasheet.split_where(where) == (corner, condition)


def test_markdown_has_tags_corners_and_reasons(tmp_path):
    run = read(tmp_path)
    text = datasheet.markdown([run], summary_of(run), [("Bit error rate", "datasheet/ber.png", "From the model.")])
    assert text.startswith("# honpixelreceiver datasheet\n\n## Summary\n")
    assert text.index("## Summary") < text.index("## Design") < text.index("## Figures") < text.index("## Plots")
    assert "generated" in text and "`make datasheet`" in text and " hand" not in text
    assert ("| phase margin of the transimpedance loop | `loop_tia.pm_deg` | 48 deg | at least 50 deg | "
            "ss_hot, iamb 0 nA (worst of 2) | extracted core | missed |") in text
    assert "| failed checks of the sequencer's self-checking bench | `logic.failures` | 0 | at most 0 | n/a | logic | met |" in text
    assert "| post-amplifier offset | `trip.offset_mv` | -7.6 mV | -3 to 3 mV | tt, 3sigma of 20 samples (worst of 2) |" in text
    assert "- stretch_sensitivity: there is no [[bench]] named model yet" in text
    assert ("- startup: 1 of 4 runs gave no value: at tt iamb=5e-07, the post of bench startup exited with 1: "
            "startup: error: settle_us is not measured because vtia3 ends 77.4 mV from its final 1.104 V "
            "(the run ends at 30 us)\n") in text
    assert "| LVS of tia | `lvs` | 28 devices and 10 ports match | match | n/a | layout | met |" in text
    assert "| ss_hot | ss | 1.62 V | 125 C | high, high |" in text
    assert "![Bit error rate](datasheet/ber.png)" in text


def test_row_conditions_name_the_packet():
    overload = Row(name="overload_distortion", about="half-bit width distortion at 1 uA peak, worst chip", figure="rx.pwd_pct")
    other = Row(name="overload", about="bit errors in 64, 1 uA peak", figure="rx.errors")
    assert datasheet.row_text(overload) == "half-bit width distortion at 1 uA peak, worst chip, first packet after the dark"
    assert datasheet.row_text(other) == "bit errors in 64, 1 uA peak"


# Summary

def made_area(run):
    return datasheet.Area(Path("build/gds/tia.gds"), "tia", 22.82, 33.295, run)


def summary_of(run, changes=None, printed=None, compares=()):
    lay_models(run.folder, ["tt", "ss_hot"], changes=changes, printed=printed)
    lay_compares(run.folder, list(compares))
    inputs = plots.Inputs(plots.find_models(run), *plots.find_compares(run), None)
    return datasheet.summarise([run], inputs, made_area(run))


def lines_of(summary):
    return {line.parameter: line for line in summary.lines}


def test_summary_known_lines(tmp_path):
    run = read(tmp_path)
    summary = summary_of(run, changes={"ss_hot": dict(LATER, sensitivity_na=45.0)},
                         printed={"ss_hot": {"decision_sigma_na": 4.2}})
    found = {name: (line.value, line.conditions, line.tag, line.source) for name, line in lines_of(summary).items()}
    assert found["Supply"] == ("1.62 to 1.8 V", "the run's corners (tt, ss_hot)", "extracted core", "pixel")
    assert found["Temperature"][0] == "27 to 125 C"
    assert found["Sensitivity at BER 1e-6"] == ("45 nA", "ss_hot, the worst corner, pixel at 3 sigma of offset",
                                                "model", "pixel, bench model (model.json)")
    assert found["Sensitivity at BER 1e-9"] == ("not measured", "no sensitivity_1e9_na in tt/model.json", "model",
                                                "pixel, bench model (model.json)")
    assert found["Optical range"][:2] == ("not measured",
                                          "no run of rx.errors at 40 nA is free of errors at every corner")
    assert found["Input noise (rms), 100 kHz to 5 MHz"][:3] == ("5 nA", "ss_hot", "extracted core")
    assert found["Noise at the decision (rms), referred to the input"][:3] == ("4.2 nA", "ss_hot, the worst corner",
                                                                         "model")
    assert found["Power"][:2] == ("70.1 uW", "tt, iamb 500 nA, isig 40 nA")
    assert found["Start-up time after a 1 us supply ramp, from vdd at 90%"][:2] == (
        "not measured", "1 of 4 runs gave no value: at tt iamb=5e-07, the post of bench startup exited with 1: "
        "startup: error: settle_us is not measured because vtia3 ends 77.4 mV from its final 1.104 V "
        "(the run ends at 30 us)")
    assert found["Offset at the TIA output, 3 sigma"][:3] == (
        "7.6 mV with the offset loop settled, 12.4 mV with the loop held at its power-up value",
        "offset at tt, 3sigma of 20 samples; offset_held at tt, trim_held 1, 3sigma of 20 samples", "extracted core")
    assert found["Drawn area of the TIA core"][:3] == ("22.82 x 33.30 um (760 um²)",
                                                       "bounding box of cell tia in build/gds/tia.gds", "layout")
    assert summary.corners == [["tt", "33.3 nA", "no sensitivity_1e9_na in tt/model.json", "2.5 nA", "3.1 nA"],
                               ["ss_hot", "45 nA", "41.7 nA", "5 nA", "4.2 nA"]]


UNSETTLED = ("startup: error: settle_us is not measured because vtia3 ends 77.4 mV from its final 1.104 V "
             "(the run ends at 30 us)")


def lay_startup(folder, printed):
    """Run folders of the start-up bench, each with the post's output."""
    for name, text in printed.items():
        place = folder / "spec" / "startup" / name
        place.mkdir(parents=True)
        (place / "post.log").write_text(text)


@pytest.mark.parametrize("tt, ss_hot", [(6.26, 8.17), (8.17, 6.26)])
def test_summary_reads_a_row_with_no_value_run_by_run(tmp_path, tt, ss_hot):
    run = read(tmp_path)
    lay_startup(run.folder, {"tt_iamb_0": f"t90_us = 1.9\nsettle_us = {tt}\ntrim_settle_us = 0.17\n",
                             "ss_hot_iamb_0": f"settle_us = {ss_hot}\n",
                             "tt_iamb_5e-07": UNSETTLED + "\n",
                             "ss_hot_iamb_5e-07": UNSETTLED + "\n",
                             "tt": "settle_us = 99\n"})
    line = lines_of(summary_of(run))["Start-up time after a 1 us supply ramp, from vdd at 90%"]
    worst = "tt" if tt > ss_hot else "ss_hot"
    assert line.value == "8.17 us"
    assert line.conditions == (f"{worst}, iamb 0 nA, the worst of 2 runs that printed it. Not measured at "
                               f"ss_hot, iamb 500 nA; tt, iamb 500 nA, where the post said: {UNSETTLED}")
    assert line.source == "pixel, bench startup (printed, as the row has no value)"


def test_summary_with_a_run_folder_missing_fails(tmp_path):
    run = read(tmp_path)
    lay_startup(run.folder, {"tt_iamb_0": "settle_us = 6.26\n", "tt_iamb_5e-07": UNSETTLED + "\n"})
    with pytest.raises(DatasheetError, match="2 run folders of row startup, where its corners and conditions make 4"):
        summary_of(run)


@pytest.mark.parametrize("tt, ss_hot, worst", [(50.0, 45.0, "tt"), (45.0, 50.0, "ss_hot")])
def test_summary_worst_corner_in_both_orders(tmp_path, tt, ss_hot, worst):
    run = read(tmp_path)
    summary = summary_of(run, changes={"tt": dict(LATER, sensitivity_na=tt, sensitivity_1e9_na=tt + 10),
                                       "ss_hot": dict(LATER, sensitivity_na=ss_hot, sensitivity_1e9_na=ss_hot + 10)},
                         printed={"tt": {"decision_sigma_na": tt / 10}, "ss_hot": {"decision_sigma_na": ss_hot / 10}})
    found = lines_of(summary)
    assert found["Sensitivity at BER 1e-6"].value == "50 nA"
    assert found["Sensitivity at BER 1e-6"].conditions.startswith(f"{worst}, the worst corner")
    assert found["Sensitivity at BER 1e-9"].value == "60 nA"
    assert found["Noise at the decision (rms), referred to the input"].conditions.startswith(worst)


def test_summary_says_a_missing_printed_figure_plainly(tmp_path):
    run = read(tmp_path)
    found = lines_of(summary_of(run, printed={"ss_hot": {"decision_sigma_na": None}}))
    line = found["Noise at the decision (rms), referred to the input"]
    assert (line.value, line.conditions) == ("not measured", "the model bench printed no decision_sigma_na at ss_hot")


def test_summary_without_the_held_offset_row_says_so(tmp_path):
    run = read(tmp_path)
    run.config.rows = [row for row in run.config.rows if row.name != "offset_held"]
    line = lines_of(summary_of(run))["Offset at the TIA output, 3 sigma"]
    assert line.value == ("7.6 mV with the offset loop settled, no row offset_held in the configuration, "
                          "with the loop held at its power-up value")


CLEAN = (CASES / "values.csv").read_text().replace("reception,tt iamb=5e-07 isig=4e-08,2.0", "reception,tt iamb=5e-07 isig=4e-08,0.0")


@pytest.mark.parametrize("values, expected", [
    (CLEAN, ("14.0 dB", "1 uA peak over 40 nA, no bit error in 64 at every corner with 0 nA and 500 nA of "
                        "ambient. 4 uA gives bit errors (row stretch_4u)")),
    (CLEAN.replace("overload,ss_hot iamb=5e-07 isig=1e-06,0.0", "overload,ss_hot iamb=5e-07 isig=1e-06,3.0"),
     ("0.0 dB", "40 nA peak over 40 nA, no bit error in 64 at every corner with 0 nA and 500 nA of ambient. "
                "1 uA gives bit errors (row overload), 4 uA gives bit errors (row stretch_4u)")),
    ("".join(line for line in CLEAN.splitlines(True) if not line.startswith(("overload,ss_hot", "stretch_4u"))),
     ("0.0 dB", "40 nA peak over 40 nA, no bit error in 64 at every corner with 0 nA and 500 nA of ambient. "
                "1 uA is not measured at every corner (row overload), 4 uA is not measured at every corner "
                "(row stretch_4u)")),
    (CLEAN.replace("stretch_4u,tt iamb=0 isig=4e-06,54.0", "stretch_4u,tt iamb=0 isig=4e-06,0.0"),
     ("20.0 dB", "4 uA peak over 40 nA, no bit error in 64 at every corner with 0 nA of ambient")),
])
def test_optical_range(tmp_path, values, expected):
    assert datasheet.optical_range(read(tmp_path, values=values)) == expected


# Drawn area

def lay_gds(folder, box=((-3.9, -5.835), (18.92, 27.46)), name="tia"):
    import gdstk

    library = gdstk.Library()
    top = library.new_cell(name)
    top.add(gdstk.rectangle(*box, layer=68))
    inner = library.new_cell("via")
    inner.add(gdstk.rectangle((0, 0), (1, 1), layer=67))
    top.add(gdstk.Reference(inner, (2, 2)))
    path = folder / "build" / "gds" / "tia.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def drawn_run(tmp_path, digest=None):
    path = lay_gds(tmp_path)
    inputs = {"benches/noise.sp": "0", "build/gds/tia.gds": digest or hashlib.sha256(path.read_bytes()).hexdigest()}
    return read(tmp_path, report={"inputs": inputs})


def test_drawn_area_is_the_top_cell_box(tmp_path):
    area = datasheet.drawn_area([drawn_run(tmp_path)], tmp_path)
    assert (area.cell, str(area.path)) == ("tia", "build/gds/tia.gds")
    assert (area.width_um, area.height_um) == (pytest.approx(22.82), pytest.approx(33.295))


def test_drawn_area_of_a_changed_gds_fails(tmp_path):
    run = drawn_run(tmp_path, digest="0" * 64)
    with pytest.raises(DatasheetError, match="tia.gds has changed since the run of"):
        datasheet.drawn_area([run], tmp_path)


def test_drawn_area_missing_or_garbled_gds_fails(tmp_path):
    run = drawn_run(tmp_path)
    path = tmp_path / "build" / "gds" / "tia.gds"
    path.unlink()
    with pytest.raises(DatasheetError, match="tia.gds: no such file, though the run of"):
        datasheet.drawn_area([run], tmp_path)
    path.write_bytes(b"no stream records here")
    run.inputs["build/gds/tia.gds"] = hashlib.sha256(path.read_bytes()).hexdigest()
    with pytest.raises(DatasheetError, match="is not a GDS file gdstk can read"):
        datasheet.drawn_area([run], tmp_path)


def test_run_without_gds_has_no_area(tmp_path):
    run = read(tmp_path, report={"inputs": {"benches/rx.sp": "0"}})
    with pytest.raises(DatasheetError, match="no sign-off run read a GDS file"):
        datasheet.drawn_area([run], tmp_path)


def test_summary_comes_first_in_the_markdown(tmp_path):
    run = read(tmp_path)
    text = datasheet.markdown([run], summary_of(run), [])
    summary = text[text.index("## Summary"):text.index("## Design")]
    assert "| Parameter | Value | Conditions | Tag | Run |" in summary
    assert ("| Sensitivity at BER 1e-9 | not measured | no sensitivity_1e9_na in tt/model.json; no "
            "sensitivity_1e9_na in ss_hot/model.json | model | pixel, bench model (model.json) |") in summary
    assert "| Drawn area of the TIA core | 22.82 x 33.30 um (760 um²) |" in summary
    assert "| tt | 33.3 nA | no sensitivity_1e9_na in tt/model.json | 2.5 nA | 3.1 nA |" in summary
    assert "Input noise (rms), 100 kHz to 5 MHz (extracted core)" in summary


# Missing or garbled run

def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="pixel/report.json: no such file.*run make test first"):
        datasheet.read_run(config(), tmp_path / "runs")


def test_missing_values_fail(tmp_path):
    folder = lay_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.read_run(config(), tmp_path / "runs")


def test_partial_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="was not a whole run .verdict PARTIAL, not run: spec"):
        read(tmp_path, report={"verdict": "PARTIAL", "not_run": ["spec"]})


def test_garbled_report_fails(tmp_path):
    folder = lay_run(tmp_path)
    (folder / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(DatasheetError, match="is not a sign-off report"):
        datasheet.read_run(config(), tmp_path / "runs")


HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, message", [
    ("", "line 1: expected the header"),
    ("row,where,value,unit\nnoise,tt,2.5,nA\n", "line 1: expected the header"),
    (HEADER + "noise,tt,2.5,nA\n", "line 2: expected 5 columns, found 4"),
    (HEADER + "noise,tt,2.5,nA,configured\nnoise,tt,many,nA,configured\n", "line 3: not a number: 'many'"),
    (HEADER + "noise,tt,nan,nA,configured\n", "line 2: value is not finite"),
    (HEADER + "gain,tt,2.5,nA,configured\n", "line 2: row gain is not in"),
    (HEADER + "noise,ss_cold,2.5,nA,configured\n", "line 2: 'ss_cold' is not a corner of"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        read(tmp_path, values=text)


def test_main_without_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = datasheet.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "datasheet.md"),
                             "--plots", str(tmp_path / "plots")])
    assert status == 1
    assert "datasheet: error:" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# Model files

def test_example_model_is_read():
    model = plots.read_model(MODEL)
    assert model.corner == "tt"
    assert model.parameters["rf_ohm"] == 5e5
    assert model.curves["transimpedance"]["ohm"][0] == 500000
    assert len(model.curves["ber_curve"]["signal_a"]) == len(model.curves["ber_curve"]["ber"]) == 7
    assert model.sensitivity_na == 33.3


def test_model_without_later_fields_says_so():
    model = plots.read_model(MODEL)
    assert model.sensitivity_1e9_na is None
    assert "chip_rate_curve" not in model.curves
    assert model.lacks("sensitivity_1e9_na") == "no sensitivity_1e9_na in datasheet/model.json"


def test_later_fields_are_read(tmp_path):
    model = plots.read_model(garble(tmp_path, lambda data: data.update(LATER)))
    assert model.sensitivity_1e9_na == 41.7
    assert list(model.curves["chip_rate_curve"]["rate"]) == [0.2, 0.04, 0.011, 2e-3, 3e-5]
    assert model.curves["chip_rate_curve"]["signal_a"][2] == 1.5e-8


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(sensitivity_1e9_na="41.7"), "sensitivity_1e9_na is not a finite number"),
    (lambda data: data["chip_rate_curve"]["rate"].pop(), "the lists of chip_rate_curve differ in length"),
    (lambda data: data["chip_rate_curve"]["signal_a"].reverse(), "chip_rate_curve.signal_a does not rise"),
    (lambda data: data["chip_rate_curve"].update(ber=[1, 2]), "chip_rate_curve must hold exactly signal_a, rate"),
    (lambda data: data["chip_rate_curve"]["rate"].__setitem__(0, 2.0), "chip_rate_curve.rate holds a rate outside"),
    (lambda data: data["chip_rate_curve"]["rate"].__setitem__(0, -0.1), "chip_rate_curve.rate holds a rate outside"),
])
def test_garbled_later_fields_fail(tmp_path, change, message):
    def both(data):
        data.update(json.loads(json.dumps(LATER)))
        change(data)

    with pytest.raises(PlotError, match=message):
        plots.read_model(garble(tmp_path, both))


def garble(tmp_path, change):
    data = json.loads(MODEL.read_text())
    change(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("ber_curve"), "missing keys: ber_curve"),
    (lambda data: data["ber_curve"]["ber"].pop(), "the lists of ber_curve differ in length"),
    (lambda data: data["transimpedance"]["freq_hz"].reverse(), "transimpedance.freq_hz does not rise"),
    (lambda data: data["compression"].update(extra=[1, 2]), "compression must hold exactly iin_a, vout_v"),
    (lambda data: data["noise_density"]["model_a2_hz"].__setitem__(2, "x"), "noise_density.model_a2_hz is not a finite"),
    (lambda data: data.update(sensitivity_na=float("nan")), "sensitivity_na is not a finite number"),
    (lambda data: data["parameters"].update(rf_ohm=None), "parameters.rf_ohm is not a finite number"),
])
def test_garbled_model_fails(tmp_path, change, message):
    with pytest.raises(PlotError, match=message):
        plots.read_model(garble(tmp_path, change))


def test_missing_model_fails(tmp_path):
    with pytest.raises(PlotError, match="model.json: no such file"):
        plots.read_model(tmp_path / "model.json")
    path = tmp_path / "cut.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(PlotError, match="cut.json is not valid JSON"):
        plots.read_model(path)


def lay_models(folder, corners, folders=None, changes=None, printed=None):
    """model.json and command.log in each corner's run folder of the model bench."""
    for corner, name in zip(corners, folders or corners):
        data = json.loads(MODEL.read_text()) | {"corner": corner} | json.loads(json.dumps((changes or {}).get(corner, {})))
        place = folder / "spec" / "model" / name
        place.mkdir(parents=True)
        (place / "model.json").write_text(json.dumps(data))
        log = MODEL_LOG.read_text()
        for key, value in (printed or {}).get(corner, {}).items():
            log = log.replace(f"{key} = 3.1\n", f"{key} = {value}\n") if value is not None else \
                "".join(line for line in log.splitlines(True) if not line.startswith(f"{key} ="))
        (place / "command.log").write_text(log)


def test_printed_figures_are_read():
    printed = plots.read_printed(MODEL_LOG)
    assert printed["decision_sigma_na"] == 3.1
    assert printed["ber_40na"] == 5.51e-9
    assert len(printed) == 11


def test_printed_figures_skip_other_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: running 4 decks\ndecision_sigma_na = 2.5\nnote: a = b c\n")
    assert plots.read_printed(path) == {"decision_sigma_na": 2.5}


@pytest.mark.parametrize("text, message", [
    ("decision_sigma_na = 2.5\ndecision_sigma_na = 2.6\n", "line 2: decision_sigma_na is printed twice"),
    ("decision_sigma_na = lots\n", "line 1: decision_sigma_na is not a number: 'lots'"),
    ("decision_sigma_na = inf\n", "line 1: decision_sigma_na is not finite"),
])
def test_garbled_printed_figures_fail(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_printed(path)


def test_missing_printed_figures_fail(tmp_path):
    with pytest.raises(PlotError, match="command.log: no such file"):
        plots.read_printed(tmp_path / "command.log")
    run = read(tmp_path)
    lay_models(run.folder, ["tt", "ss_hot"])
    (run.folder / "spec" / "model" / "ss_hot" / "command.log").unlink()
    with pytest.raises(PlotError, match="ss_hot/command.log: no such file"):
        plots.find_models(run)


def test_models_of_every_corner(tmp_path):
    run = read(tmp_path)
    lay_models(run.folder, ["ss_hot", "tt"], printed={"ss_hot": {"decision_sigma_na": 4.2}})
    models = plots.find_models(run)
    assert list(models) == ["tt", "ss_hot"]
    assert models["tt"].printed["decision_sigma_na"] == 3.1
    assert models["ss_hot"].printed["decision_sigma_na"] == 4.2


def test_missing_corner_model_fails(tmp_path):
    run = read(tmp_path)
    lay_models(run.folder, ["tt"])
    with pytest.raises(PlotError, match="no model.json for ss_hot"):
        plots.find_models(run)


def test_model_in_the_wrong_folder_fails(tmp_path):
    run = read(tmp_path)
    lay_models(run.folder, ["tt", "ss_hot"], ["ss_hot", "tt"])
    with pytest.raises(PlotError, match="says corner tt, but its run folder is ss_hot"):
        plots.find_models(run)


# Model comparison

def lay_compares(folder, corners, text=None):
    for corner in corners:
        place = folder / "spec" / "model_compare" / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text(COMPARE_LOG.read_text() if text is None else text)


def test_compare_is_read(tmp_path):
    lay_compares(tmp_path, ["tt"])
    compare = plots.read_compare(tmp_path / "spec" / "model_compare" / "tt", "tt")
    assert (compare.signal_na, compare.errors, compare.chips) == (15.6, 16, 1600)
    assert compare.rate == 0.01
    assert compare.model_rate == 0.0102 and compare.rate_ratio == 1.02


@pytest.mark.parametrize("change, message", [
    (("errors = 16\nchips = 1600", "errors = 1600\nchips = 16"), "1600 errors in 16 chips"),
    (("errors = 16", "errors = 32"), "transistor_rate = 0.01 is not errors over chips .32 / 1600."),
    (("errors = 16", "errors = 16.5"), "errors = 16.5 is not a count"),
    (("errors = 16", "errors = 0"), "0 errors in 1600 chips"),
    (("rate_ratio = 1.02\n", ""), "the comparison printed no rate_ratio"),
    (("signal_na = 15.6", "signal_na = -15.6"), "signal_na = -15.6 is not a signal"),
])
def test_garbled_compare_fails(tmp_path, change, message):
    lay_compares(tmp_path, ["tt"], COMPARE_LOG.read_text().replace(*change))
    with pytest.raises(PlotError, match=message):
        plots.read_compare(tmp_path / "spec" / "model_compare" / "tt", "tt")


def test_compares_by_corner_and_why_not(tmp_path):
    run = read(tmp_path)
    lay_compares(run.folder, ["ss_hot"])
    compares, absent = plots.find_compares(run)
    assert list(compares) == ["ss_hot"]
    assert absent == {"tt": "it did not run at tt"}


def test_compare_that_printed_nothing_is_named(tmp_path):
    run = read(tmp_path)
    lay_compares(run.folder, ["tt"])
    lay_compares(run.folder, ["ss_hot"], "model: no chip errors in 1600 chips at 9.80 nA, so the transistors' "
                                         "rate and the ratio are not measured\n")
    compares, absent = plots.find_compares(run)
    assert list(compares) == ["tt"]
    assert absent == {"ss_hot": "it printed no figures at ss_hot (model: no chip errors in 1600 chips at 9.80 nA, "
                                "so the transistors' rate and the ratio are not measured)"}


def test_compare_in_a_folder_of_no_corner_fails(tmp_path):
    run = read(tmp_path)
    lay_compares(run.folder, ["ff_hot"])
    with pytest.raises(PlotError, match="ff_hot: the run folder names no corner of tt, ss_hot"):
        plots.find_compares(run)


def test_error_rate_plot_reaches_1e_12_and_puts_the_point_on_its_curve(tmp_path):
    tt = plots.read_model(garble(tmp_path, lambda data: data.update(LATER)))
    ss_hot = plots.read_model(MODEL)
    lay_compares(tmp_path, ["tt"])
    point = plots.read_compare(tmp_path / "spec" / "model_compare" / "tt", "tt")
    figure, axes = plots.ber_figure({"tt": tt, "ss_hot": ss_hot}, {"tt": point})
    assert axes.get_ylim() == pytest.approx((1e-12, 1))
    marks = sorted(line.get_ydata()[0] for line in axes.get_lines() if line.get_linestyle() == ":"
                   and line.get_ydata()[0] == line.get_ydata()[1])
    assert marks == [1e-9, 1e-6]
    lines = axes.get_lines()
    dashed = [line for line in lines if line.get_linestyle() == "--"]
    assert len(dashed) == 1
    assert list(dashed[0].get_xdata()) == pytest.approx([5, 10, 15, 20, 30])
    crosses = [line for line in lines if line.get_marker() == "x"]
    assert len(crosses) == 1
    assert (crosses[0].get_xdata()[0], crosses[0].get_ydata()[0]) == (15.6, 0.01)
    assert crosses[0].get_color() == dashed[0].get_color() == lines[0].get_color()
    # the point lies on its curve within the test's made-up factor of 1.1
    assert np.interp(15.6, dashed[0].get_xdata(), dashed[0].get_ydata()) / 0.01 == pytest.approx(1.0, abs=0.15)
    from matplotlib import pyplot
    pyplot.close(figure)


# Reception waveform and drawing

def lay_reception(folder, delay_ns=70.0):
    """rxd as the light chips delayed by delay_ns, and vout falling under light."""
    pattern = read_pattern(PATTERN)
    time_ns = np.arange(0.0, 36000.0, 10.0)
    chip = np.floor((time_ns - delay_ns - pattern.t0_ns) / pattern.chip_ns).astype(int)
    chips = np.array(pattern.chips)
    light = np.where((chip >= 0) & (chip < len(chips)), chips[np.clip(chip, 0, len(chips) - 1)], 0)
    rxd = 1.8 * light
    vout = 0.55 - 0.02 * light
    folder.mkdir(parents=True)
    rows = "".join(f" {t * 1e-9:.6e} {r:.4f} 1.8\n" for t, r in zip(time_ns, rxd))
    (folder / "rxd.txt").write_text(" time v(rxd) v(vdd)\n" + rows)
    header = " ".join(plots.TIA_HEADER)
    rows = "".join(f" {t * 1e-9:.6e} 1.1 1.1 0.5 0.5 {v:.4f}\n" for t, v in zip(time_ns, vout))
    (folder / "tia.txt").write_text(f" {header}\n" + rows)
    # the latency as the decoder measures it on this waveform, printed as the bench's post prints it
    measured = decode.decode(pattern, decode.read_waveform(folder / "rxd.txt"))
    (folder / "post.log").write_text(f"errors = {measured.errors}\npwd_pct = {measured.pwd_pct:.2f}\n"
                                     f"latency_ns = {measured.latency_ns:.2f}\n")


def test_reception_is_read(tmp_path):
    folder = tmp_path / "rx"
    lay_reception(folder)
    reception = plots.read_reception(folder, PATTERN)
    time_us, rxd, pattern = reception.time_us, reception.rxd, reception.pattern
    first = pattern.t0_ns / 1e3
    assert rxd[time_us < first + 0.07].max() == 0
    assert rxd[np.argmax(rxd > 0.9)] == pytest.approx(1.8)
    assert time_us[np.argmax(rxd > 0.9)] == pytest.approx(first + 0.07 + (0.2 if pattern.preamble[0] == "0" else 0))
    assert reception.vout.min() == pytest.approx(0.53)
    # light reaches half level edge_ns / 2 after the chip boundary, and rxd crosses half way between
    # its samples 60 and 70 ns after the boundary
    assert reception.latency_ns == pytest.approx(65 - pattern.edge_ns / 2, abs=0.01)


@pytest.mark.parametrize("delay_ns", [70.0, 130.0])
def test_shaded_chips_follow_rxd(tmp_path, delay_ns):
    folder = tmp_path / "rx"
    lay_reception(folder, delay_ns)
    reception = plots.read_reception(folder, PATTERN)
    spans = plots.received_light(reception.pattern, reception.latency_ns)
    assert len(spans) == sum(reception.pattern.chips)
    rises = reception.time_us[1:][np.diff(reception.rxd) > 0.9]
    starts = [begin for begin, _ in spans if not any(abs(begin - end) < 1e-6 for _, end in spans)]
    # each light run begins where rxd rises, within one 10 ns step; unshifted shading would be delay_ns early
    assert len(starts) == len(rises)
    assert np.max(np.abs(np.array(starts) - rises)) <= 0.0101
    middles = np.array([(begin + end) / 2 for begin, end in spans])
    assert np.all(np.interp(middles, reception.time_us, reception.rxd) == pytest.approx(1.8))


@pytest.mark.parametrize("text, message", [
    (None, "post.log: no such file"),
    ("errors = 0\npwd_pct = 9.9\n", "the decoder printed no latency_ns"),
    ("latency_ns = soon\n", "latency_ns is not a number"),
    ("latency_ns = -40\n", "latency_ns = -40 is negative"),
])
def test_missing_or_garbled_latency_fails(tmp_path, text, message):
    folder = tmp_path / "rx"
    lay_reception(folder)
    if text is None:
        (folder / "post.log").unlink()
    else:
        (folder / "post.log").write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_reception(folder, PATTERN)


def test_reception_with_other_times_fails(tmp_path):
    folder = tmp_path / "rx"
    lay_reception(folder)
    lines = (folder / "tia.txt").read_text().splitlines(True)
    (folder / "tia.txt").write_text("".join(lines[:-1]))
    with pytest.raises(PlotError, match="different time points"):
        plots.read_reception(folder, PATTERN)


def test_missing_reception_fails(tmp_path):
    with pytest.raises(PlotError, match="no such run folder of the reception bench"):
        plots.read_reception(tmp_path / "rx", PATTERN)
    folder = tmp_path / "rx"
    folder.mkdir()
    with pytest.raises(PlotError, match="rxd.txt: no such file"):
        plots.read_reception(folder, PATTERN)


@pytest.mark.parametrize("names, found", [
    (["tt_iamb_0_isig_4e-08", "tt_iamb_5e-07_isig_4e-08", "ss_hot_iamb_0_isig_4e-08"], "tt_iamb_0_isig_4e-08"),
    (["tt_iamb_0.0_isig_4e-08", "tt_iamb_0_isig_1e-06"], "tt_iamb_0.0_isig_4e-08"),
    (["tt_iamb_5e-07_isig_4e-08", "tt_iamb_0_isig_8e-08"], None),
    (["tt_iamb_0_isig_4e-08", "tt_iamb_0.0_isig_4e-08"], None),
])
def test_reception_folder_is_found_by_value(tmp_path, names, found):
    run = read(tmp_path)
    for name in names:
        (run.folder / "spec" / "rx" / name).mkdir(parents=True)
    if found:
        assert plots.find_reception(run).name == found
    else:
        with pytest.raises(PlotError, match="expected one run folder at tt with isig = 4e-08, iamb = 0"):
            plots.find_reception(run)


def test_plots_are_drawn_small(tmp_path):
    from PIL import Image

    run = read(tmp_path)
    lay_models(run.folder, ["tt", "ss_hot"], changes={"tt": LATER})
    lay_compares(run.folder, ["tt"])
    lay_reception(run.folder / "spec" / "rx" / "tt_iamb_0_isig_4e-08")
    drawn = plots.draw_all(run, tmp_path / "plots")
    assert [path.name for _, path, _ in drawn] == ["noise.png", "ber.png", "reception.png", "compression.png"]
    for title, path, sentence in drawn:
        assert Image.open(path).size == (600, 400)
        assert path.stat().st_size < 100_000
        assert "sign-off run of tests/cases/datasheet/pixel.toml" in sentence
    assert "(tag extracted core)" in drawn[2][2]
    assert "shaded as they should arrive, 62 ns after they were sent" in drawn[2][2]
    assert "16 errors in 1,600 chips at 15.6 nA at tt, each drawn on" in drawn[1][2]
    assert "model_compare gave no point at the other corners: it did not run at ss_hot." in drawn[1][2]


def test_short_reception_fails_before_drawing(tmp_path):
    run = read(tmp_path)
    lay_models(run.folder, ["tt", "ss_hot"])
    folder = run.folder / "spec" / "rx" / "tt_iamb_0_isig_4e-08"
    lay_reception(folder)
    for name in ("rxd.txt", "tia.txt"):
        lines = (folder / name).read_text().splitlines(True)
        (folder / name).write_text("".join(lines[:1000]))
    with pytest.raises(PlotError, match="does not cover 8.40 to 13.20 us"):
        plots.draw_all(run, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()
