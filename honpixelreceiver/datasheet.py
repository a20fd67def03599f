"""Datasheet of the pixel from the last sign-off run of each configuration."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import gdstk

from honpixelreceiver import plots

CONFIGS = ("signoff/honpixelreceiver.toml", "signoff/tia.toml")
RUNS = Path("build/signoff")
DATASHEET = Path("doc/datasheet.md")
PLOTS = Path("doc/datasheet")
LAYOUT_PICTURE = Path("doc/tia_layout.png")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

MODEL_BENCHES = ("model", "model_compare")
LOGIC_BENCH = "logic"
FLOW_BENCH = "flow"
LAYOUT_LIMITS = {"drc": "no violation", "lvs": "match", "pex": "none"}
LAYOUT_CHECKS = tuple(LAYOUT_LIMITS)

TAGS = {
    "extracted core": "The TIA core is extracted from its drawn layout (capacitance only) and the other blocks "
                      "are simulated from their schematic netlists, with the estimated wire loads between them.",
    "schematic": "Every block, the TIA core included, is simulated from its schematic netlist.",
    "model": "The Python model of the channel at that corner.",
    "logic": "The sequencer's RTL in Icarus against its self-checking testbench. No process corner applies.",
    "flow": "The sequencer synthesised and routed by the OpenROAD flow and timed at the flow's own slow and fast "
            "Liberty corners, so the transistor corner does not apply.",
    "layout": "A check of the drawn TIA core itself (DRC, LVS and extraction).",
}

# Conditions of a run as the where column spells them, in nA for the photocurrents
CURRENTS = ("isig", "iamb")

# Figures that the summary reads
RECEPTION_ERRORS = "rx.errors"
POWER = "rx.power_uw"
INPUT_NOISE = "noise.in_rms_na"
STARTUP = "startup.settle_us"
OFFSET_ROWS = {"offset": "with the offset loop settled", "offset_held": "with the loop held at its power-up value"}
DECISION_NOISE = "decision_sigma_na"

# Conditions that a locked row's about leaves out
# The reception bench starts each packet with the canceller settled in the dark.
ROW_CONDITIONS = {"overload_distortion": "first packet after the dark"}
LEAST_SIGNAL_A = 40e-9


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    at: dict = field(default_factory=dict)
    corners: list = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None],
                   default=0.0)

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.max is not None:
            return f"at most {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return "none"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Config:
    path: Path
    name: str
    rows: list
    corners: list
    benches: dict


@dataclass
class Value:
    row: str
    corner: str
    condition: str
    value: float
    netlist: str
    at: dict = field(default_factory=dict)


@dataclass
class Run:
    config: Config
    folder: Path
    verdict: str
    written: datetime
    values: list
    reasons: dict
    inputs: dict
    checks: dict

    @property
    def extracted(self):
        return any(name.endswith(".gds") for name in self.inputs)

    def describe(self):
        return (f"the sign-off run of {self.config.path} (verdict {self.verdict}, "
                f"report of {self.written:%Y-%m-%d %H:%M} UTC)")


@dataclass
class Figure:
    row: Row
    corner: str
    tag: str
    values: list = field(default_factory=list)
    reason: str = ""

    @property
    def worst(self):
        return min(self.values, key=lambda one: self.row.margin(one.value))

    @property
    def status(self):
        if not self.values:
            word = "not measured"
        else:
            word = "met" if all(self.row.margin(one.value) >= 0 for one in self.values) else "missed"
        return word + " (stretch)" * self.row.stretch


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def read_config(path, root=Path(".")):
    path = Path(path)
    top = read_toml(root / path)
    parts = [read_toml(root / name) for name in _as_list(top.get("include", []))] + [top]
    rows, corners, benches = [], [], {}
    for part in parts:
        for entry in part.get("spec", []):
            try:
                rows.append(Row(name=entry["name"], about=entry.get("about", entry["name"]), figure=entry["figure"],
                                unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
                                stretch=entry.get("stretch", False), at=entry.get("at", {}),
                                corners=entry.get("corners")))
            except KeyError as missing:
                raise DatasheetError(f"{path}: a [[spec]] row has no {missing.args[0]}") from None
        for entry in part.get("corner", []):
            corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                  entry.get("res", "typ"), entry.get("cap", "typ")))
        for entry in part.get("bench", []):
            benches[entry["name"]] = entry
    return Config(path, top.get("name", path.stem), rows, corners, benches)


def _as_list(value):
    return [value] if isinstance(value, str) else list(value)


# Sign-off run

def read_values(path, config):
    """The figures of values.csv, each with its corner and the rest of its conditions."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so there is no sign-off run to read; run make test first")
    rows = {row.name for row in config.rows}
    corners = {corner.name for corner in config.corners}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: expected the header '{','.join(VALUES_HEADER)}'")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: expected {len(VALUES_HEADER)} columns, found {len(fields)}")
        name, where, text, _, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{path} line {number}: row {name} is not in {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value is not finite: {text!r}")
        corner, condition = split_where(where)
        if corner not in corners:
            raise DatasheetError(f"{path} line {number}: {corner!r} is not a corner of {config.path}")
        try:
            at = parse_at(where)
        except ValueError as error:
            raise DatasheetError(f"{path} line {number}: {error}") from None
        values.append(Value(name, corner, condition, value, netlist, at))
    return values


def parse_at(where):
    """{'iamb': 5e-07, 'isig': 4e-08} from 'ss_cold iamb=5e-07 isig=4e-08, 3sigma of 20 samples'."""
    at = {}
    for word in where.split(",")[0].split()[1:]:
        name, equals, number = word.partition("=")
        if equals:
            try:
                at[name] = float(number)
            except ValueError:
                raise ValueError(f"{word!r} does not give a number") from None
    return at


def split_where(where):
    """('ss_cold', 'iamb 500 nA, sample 3') from 'ss_cold iamb=5e-07 sample 3'."""
    corner, _, rest = where.strip().partition(" ")
    parts = []
    for segment in rest.split(","):
        words = []
        for word in segment.split():
            name, equals, number = word.partition("=")
            if not equals:
                words.append(word)
                continue
            if words:
                parts.append(" ".join(words))
                words = []
            try:
                scaled = _scaled(name, float(number)) if name in CURRENTS else number
            except ValueError:
                scaled = number
            parts.append(f"{name} {scaled}")
        if words:
            parts.append(" ".join(words))
    return corner.rstrip(","), ", ".join(parts)


def read_run(config, runs=RUNS):
    folder = Path(runs) / config.name
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no such file, so {config.path} has no sign-off run; run make test first")
    try:
        report = json.loads(report_path.read_text())
        verdict, checks, inputs = report["verdict"], report["checks"], report["inputs"]
        if not isinstance(inputs, dict):
            raise TypeError("inputs is not an object of files and their hashes")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path} is not a sign-off report: {error}") from None
    if verdict in ("PARTIAL", "ERROR") or report.get("not_run"):
        raise DatasheetError(f"{report_path}: the last run of {config.path} was not a whole run (verdict {verdict}, "
                             f"not run: {', '.join(report.get('not_run') or []) or 'none'}); run make test first")
    if "spec" not in checks:
        raise DatasheetError(f"{report_path} has no spec check")
    values = read_values(folder / "spec" / "values.csv", config)
    written = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    return Run(config, folder, verdict, written, values, _reasons(checks["spec"]), inputs, checks)


def _reasons(spec):
    reasons = {item["name"]: item.get("text", "") for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        if match := re.match(r"stretch row (\S+), [^:]+: (.*)$", note):
            reasons[match[1]] = match[2]
    return reasons


# Figures

def tag_of(run, row, netlist):
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench == LOGIC_BENCH:
        return "logic"
    if row.bench == FLOW_BENCH:
        return "flow"
    if netlist == "schematic" or not run.extracted:
        return "schematic"
    return "extracted core"


def figures(run):
    """One figure for each row and corner, the worst of its runs there; a row with no value gets one line."""
    found = []
    for row in run.config.rows:
        mine = [value for value in run.values if value.row == row.name]
        if not mine:
            found.append(Figure(row, "", tag_of(run, row, ""), reason=_without_paths(run.reasons.get(row.name, ""))))
            continue
        for corner in run.config.corners:
            here = [value for value in mine if value.corner == corner.name]
            if here:
                tags = {tag_of(run, row, value.netlist) for value in here}
                if len(tags) > 1:
                    raise DatasheetError(f"row {row.name} at {corner.name} mixes {' and '.join(sorted(tags))} runs")
                found.append(Figure(row, corner.name, tags.pop(), here))
    return found


def layout_figures(run):
    """The layout checks' items, as (check, item, text, status)."""
    return [(check, item["name"], _without_paths(item.get("text", "")), item.get("status", ""))
            for check in LAYOUT_CHECKS for item in run.checks.get(check, {}).get("items", [])]


def _without_paths(text):
    return re.sub(r"(;? see| in) build/\S+$", "", text)


def corner_text(figure, no_corners):
    if not figure.corner:
        return ""
    if no_corners:
        return "n/a"
    worst = figure.worst
    text = figure.corner + (f", {worst.condition}" if worst.condition else "")
    if len(figure.values) > 1:
        text += f" (worst of {len(figure.values)})"
    return text


def value_text(figure):
    if not figure.values:
        return "not measured"
    unit = f" {figure.row.unit}" if figure.row.unit else ""
    return f"{figure.worst.value:.4g}{unit}"


# Summary

@dataclass
class Area:
    path: Path
    cell: str
    width_um: float
    height_um: float
    run: Run


@dataclass
class Line:
    parameter: str
    value: str
    conditions: str
    tag: str
    source: str


@dataclass
class Summary:
    lines: list
    corners: list
    corner_tags: dict


def drawn_area(runs, root=Path(".")):
    """The bounding box of the drawn TIA core, from the GDS that a drawn block's run read."""
    drawn = [run for run in runs if "drc" in run.checks] or runs
    for run in drawn:
        layouts = [name for name in run.inputs if name.endswith(".gds")]
        if not layouts:
            continue
        if len(layouts) > 1:
            raise DatasheetError(f"the run of {run.config.path} read {len(layouts)} GDS files: {', '.join(layouts)}")
        path = Path(root) / layouts[0]
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            raise DatasheetError(f"{path}: no such file, though the run of {run.config.path} read it") from None
        if hashlib.sha256(data).hexdigest() != run.inputs[layouts[0]]:
            raise DatasheetError(f"{path} has changed since the run of {run.config.path}; run make test again")
        try:
            library = gdstk.read_gds(str(path))
        except (RuntimeError, OSError) as error:
            raise DatasheetError(f"{path} is not a GDS file gdstk can read: {error}") from None
        tops = library.top_level()
        if len(tops) != 1 or tops[0].bounding_box() is None:
            raise DatasheetError(f"{path}: expected one top cell with shapes, found {len(tops)} top cells")
        (left, bottom), (right, top) = tops[0].bounding_box()
        return Area(Path(layouts[0]), tops[0].name, right - left, top - bottom, run)
    raise DatasheetError("no sign-off run read a GDS file, so the drawn area is not known")


def _tag_text(run):
    return "extracted core" if run.extracted else "schematic"


def _rows_with(run, figure_name):
    return [row for row in run.config.rows if row.figure == figure_name]


def _worst_figure(run, figure_name):
    """The worst corner's Figure of the first row with that figure, or None and the reason."""
    rows = _rows_with(run, figure_name)
    if not rows:
        return None, f"the configuration has no row on {figure_name}"
    found = [figure for figure in figures(run) if figure.row.name == rows[0].name]
    measured = [figure for figure in found if figure.values]
    if not measured:
        return None, found[0].reason or "the run gave no value"
    return min(measured, key=lambda figure: figure.row.margin(figure.worst.value)), ""


def _number(value, unit):
    return f"{value:.4g} {unit}".strip()


def _at_corner(figure):
    worst = figure.worst
    return figure.corner + (f", {worst.condition}" if worst.condition else "")


def _current(amperes):
    return f"{amperes * 1e6:g} uA" if amperes >= 1e-6 else f"{amperes * 1e9:g} nA"


def optical_range(run):
    """(value, conditions) of 10 log10 of the largest peak signal received without error at every
    corner over the least signal of the specification."""
    names = {row.name for row in _rows_with(run, RECEPTION_ERRORS)}
    every = {corner.name for corner in run.config.corners}
    signals = {}
    for value in run.values:
        if value.row in names and "isig" in value.at:
            signals.setdefault(value.at["isig"], []).append(value)
    clean = [signal for signal, found in signals.items()
             if all(value.value == 0 for value in found) and {value.corner for value in found} >= every]
    least = [signal for signal in clean if math.isclose(signal, LEAST_SIGNAL_A, rel_tol=1e-6)]
    if not least:
        return "not measured", (f"no run of {RECEPTION_ERRORS} at {LEAST_SIGNAL_A * 1e9:g} nA is free of errors "
                                f"at every corner")
    best = max(clean)
    ambients = sorted({value.at.get("iamb", 0.0) for value in signals[best]})
    conditions = (f"{_current(best)} peak over {_current(LEAST_SIGNAL_A)}, no bit error in 64 at every corner "
                  f"with {' and '.join(_current(ambient) for ambient in ambients)} of ambient")
    beyond = []
    for row in _rows_with(run, RECEPTION_ERRORS):
        asked = row.at.get("isig")
        for signal in asked if isinstance(asked, list) else [asked] if asked is not None else []:
            if signal <= best:
                continue
            found = [value for value in signals.get(signal, []) if value.row == row.name]
            state = "gives bit errors" if any(value.value for value in found) else "is not measured at every corner"
            beyond.append(f"{_current(signal)} {state} (row {row.name})")
    if beyond:
        conditions += ". " + ", ".join(beyond)
    return f"{10 * math.log10(best / LEAST_SIGNAL_A):.1f} dB", conditions


def _model_line(parameter, models, read, unit, source, conditions):
    """Worst over the corners of a model figure, or the plain reason that a corner lacks it."""
    found, lacking = {}, []
    for corner, model in models.items():
        value, reason = read(model)
        if value is None:
            lacking.append(reason)
        else:
            found[corner] = value
    if lacking:
        return Line(parameter, "not measured", "; ".join(lacking), "model", source)
    corner = max(found, key=found.get)
    return Line(parameter, _number(found[corner], unit), f"{corner}, the worst corner{conditions}", "model", source)


def _sensitivity(model):
    return model.sensitivity_na, ""


def _sensitivity_1e9(model):
    if model.sensitivity_1e9_na is None:
        return None, model.lacks("sensitivity_1e9_na")
    return model.sensitivity_1e9_na, ""


def _decision_noise(model):
    if DECISION_NOISE not in model.printed:
        return None, f"the model bench printed no {DECISION_NOISE} at {model.corner}"
    return model.printed[DECISION_NOISE], ""


def _figure_line(parameter, run, figure_name, bench_name):
    figure, reason = _worst_figure(run, figure_name)
    source = f"{run.config.name}, bench {bench_name}"
    if figure is None:
        rows = _rows_with(run, figure_name)
        if rows and "post" in run.config.benches.get(bench_name, {}):
            return _printed_line(parameter, run, rows[0], source) or \
                Line(parameter, "not measured", reason, _tag_text(run), source)
        return Line(parameter, "not measured", reason, _tag_text(run), source)
    return Line(parameter, _number(figure.worst.value, figure.row.unit), _at_corner(figure), figure.tag, source)


def run_folders(run, row):
    """(folder, corner, at) of each run of a row's bench whose parameters are the row's own."""
    corners = [corner.name for corner in run.config.corners]
    wanted = {name: value if isinstance(value, list) else [value] for name, value in row.at.items()}
    found = []
    for folder in sorted((run.folder / "spec" / row.bench).glob("*")):
        corner = next((name for name in corners if folder.name == name or folder.name.startswith(name + "_")), None)
        if corner is None or not folder.is_dir():
            continue
        pairs = re.findall(r"([A-Za-z]\w*?)_([-+0-9.eE]+)(?=_|$)", folder.name[len(corner) + 1:])
        try:
            at = {name: float(value) for name, value in pairs}
        except ValueError:
            continue
        if at.keys() == wanted.keys() and all(any(math.isclose(at[name], value, rel_tol=1e-6, abs_tol=1e-15)
                                                  for value in values) for name, values in wanted.items()):
            found.append((folder, corner, at))
    return found


def _printed_line(parameter, run, row, source):
    """A row with no value, as its post printed it run by run, naming the runs that printed nothing.
    signoff keeps a row's values only when every run gave one, so a single failed run hides the rest."""
    name = row.figure.split(".", 1)[1]
    measured, failed = [], []
    folders = run_folders(run, row)
    for folder, corner, at in folders:
        words = f"{corner}" + "".join(f", {key} {_scaled(key, value)}" for key, value in at.items())
        printed = plots.read_printed(folder / plots.POST_LOG)
        if name in printed:
            measured.append((printed[name], words))
        else:
            failed.append((words, plots.last_word(folder / plots.POST_LOG)))
    if not measured:
        return None
    expected = len(row.corners or run.config.corners) * math.prod(
        len(value) if isinstance(value, list) else 1 for value in row.at.values())
    if len(folders) != expected:
        raise DatasheetError(f"{run.folder / 'spec' / row.bench}: {len(folders)} run folders of row {row.name}, "
                             f"where its corners and conditions make {expected}")
    value, words = min(measured, key=lambda pair: row.margin(pair[0]))
    conditions = f"{words}, the worst of {len(measured)} runs that printed it"
    if failed:
        conditions += (f". Not measured at {'; '.join(where for where, _ in failed)}, where the post said: "
                       f"{failed[0][1]}")
    return Line(parameter, _number(value, row.unit), conditions, _tag_text(run),
                f"{source} (printed, as the row has no value)")


def _scaled(name, value):
    if name in CURRENTS:
        return f"{value * 1e9:g} nA"
    return f"{value:g}"


def _offset_lines(run):
    found = {figure.row.name: figure for figure in figures(run) if figure.row.name in OFFSET_ROWS}
    parts, conditions, tags = [], [], set()
    for name, words in OFFSET_ROWS.items():
        figure = found.get(name)
        if figure is None:
            parts.append(f"no row {name} in the configuration, {words}")
        elif not figure.values:
            parts.append(f"not measured {words} ({figure.reason or 'the run gave no value'})")
            tags.add(figure.tag)
        else:
            parts.append(f"{abs(figure.worst.value):.3g} {figure.row.unit} {words}")
            conditions.append(f"{name} at {_at_corner(figure)}")
            tags.add(figure.tag)
    return Line("Offset at the TIA output, 3 sigma", ", ".join(parts), "; ".join(conditions),
                " and ".join(sorted(tags)) or _tag_text(run), f"{run.config.name}, bench trip")


def summarise(runs, inputs, area):
    """The summary's lines and its table by corner, from the runs and what plots.read_inputs read."""
    main = runs[0]
    corners = main.config.corners
    models = inputs.models
    model_source = f"{main.config.name}, bench model"
    volts = sorted(corner.vdd for corner in corners)
    temps = sorted(corner.temp for corner in corners)
    every = f"the run's corners ({', '.join(corner.name for corner in corners)})"
    range_value, range_conditions = optical_range(main)
    lines = [
        Line("Supply", f"{volts[0]:g} to {volts[-1]:g} V", every, _tag_text(main), main.config.name),
        Line("Temperature", f"{temps[0]:g} to {temps[-1]:g} C", every, _tag_text(main), main.config.name),
        _model_line("Sensitivity at BER 1e-6", models, _sensitivity, "nA", f"{model_source} (model.json)",
                    ", pixel at 3 sigma of offset"),
        _model_line("Sensitivity at BER 1e-9", models, _sensitivity_1e9, "nA", f"{model_source} (model.json)",
                    ", pixel at 3 sigma of offset"),
        Line("Optical range", range_value, range_conditions, _tag_text(main), f"{main.config.name}, bench rx"),
        _figure_line("Input noise (rms), 100 kHz to 5 MHz", main, INPUT_NOISE, "noise"),
        _model_line("Noise at the decision (rms), referred to the input", models, _decision_noise, "nA",
                    f"{model_source} (printed)", ""),
        _figure_line("Power", main, POWER, "rx"),
        _figure_line("Start-up time after a 1 us supply ramp, from vdd at 90%", main, STARTUP, "startup"),
        _offset_lines(main),
        Line("Drawn area of the TIA core", f"{area.width_um:.2f} x {area.height_um:.2f} um "
             f"({area.width_um * area.height_um:.0f} um²)", f"bounding box of cell {area.cell} in {area.path}",
             "layout", area.run.config.name),
    ]

    noise = {figure.corner: figure for figure in figures(main) if figure.row.figure == INPUT_NOISE and figure.values}
    table = []
    for corner in corners:
        model = models[corner.name]
        row = [corner.name]
        for read in (_sensitivity, _sensitivity_1e9):
            value, reason = read(model)
            row.append(reason if value is None else _number(value, "nA"))
        figure = noise.get(corner.name)
        row.append(_number(figure.worst.value, figure.row.unit) if figure else "not measured")
        value, reason = _decision_noise(model)
        row.append(reason if value is None else _number(value, "nA"))
        table.append(row)
    noise_tags = {figure.tag for figure in noise.values()} or {_tag_text(main)}
    tags = {"sensitivity": "model", "input noise": " and ".join(sorted(noise_tags)), "decision": "model"}
    return Summary(lines, table, tags)


def summary_markdown(summary, runs):
    lines = ["## Summary", "",
             "honpixelreceiver receives a 2.5 Mb/s Manchester chip stream from the current of a 2 pF photodiode "
             "and gives the chips at `rxd`. Every figure below is from the sign-off runs listed under Sign-off "
             "runs, named in the Run column by configuration and bench, and its tag says what was simulated. "
             "Each line gives the worst corner, and the table by corner below it gives the rest. The model's "
             "sensitivities are for a pixel at 3 sigma of offset.", "",
             "| Parameter | Value | Conditions | Tag | Run |", "| --- | --- | --- | --- | --- |"]
    lines += ["| " + " | ".join(cell(part) for part in (line.parameter, line.value, line.conditions, line.tag,
                                                          line.source)) + " |" for line in summary.lines]
    tags = summary.corner_tags
    lines += ["", "By corner:", "",
              f"| Corner | Sensitivity at BER 1e-6 ({tags['sensitivity']}) | Sensitivity at BER 1e-9 "
              f"({tags['sensitivity']}) | Input noise (rms), 100 kHz to 5 MHz ({tags['input noise']}) | Noise at the "
              f"decision (rms, {tags['decision']}) |",
              "| --- | --- | --- | --- | --- |"]
    lines += ["| " + " | ".join(cell(part) for part in row) + " |" for row in summary.corners]
    lines += ["", f"The runs are those of {' and '.join(run.config.name for run in runs)} "
                  f"({', '.join(f'report of {run.written:%Y-%m-%d %H:%M} UTC' for run in runs)}).", ""]
    return lines


# Markdown

DESIGN = """\
honpixelreceiver is one pixel of a free-space optical receiver on SKY130. It takes the current of a 2 pF \
photodiode at `pd` and gives the received Manchester chips of 200 ns at `rxd`, high while light is received. \
It must receive 40 nA of peak signal without error from 1.62 to 1.98 V and from -40 to 125 C.

The photocurrent goes into a transimpedance amplifier of three NMOS common-source stages with a triode NMOS \
as its feedback resistor, which compresses large signals. A slow canceller sinks the ambient current at `pd`. \
A post amplifier compares the TIA output `vout` with its own average, and a comparator with hysteresis drives \
`rxd`. A test current injector and a self-test sequencer let a tester check the whole channel with no light.

| Port | Direction | Use |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 1 uA reference current, sunk by the pixel |
| pd | in | photodiode anode (the photocurrent flows into the pixel) |
| test_en, test_data | in | injector enable and chip data, CMOS levels |
| rxd | out | received chips, high for light |
"""


def row_text(row):
    conditions = ROW_CONDITIONS.get(row.name)
    return f"{row.about}, {conditions}" if conditions else row.about


def cell(text):
    return str(text).replace("|", r"\|")


def markdown(runs, summary, plots):
    """The datasheet text. runs holds the whole pixel's run first; plots holds (title, file, sentence)."""
    main = runs[0]
    lines = ["# honpixelreceiver datasheet", "", *summary_markdown(summary, runs),
             "## Design", "", DESIGN,
             "## Sign-off runs", "",
             "Every figure below comes from one of these runs, which `make test` starts. This file is generated "
             "from them by `make datasheet` (honpixelreceiver/datasheet.py, with the plots from "
             "honpixelreceiver/plots.py), so a change belongs in those scripts.", "",
             "| Configuration | Name | Verdict | Report written |", "| --- | --- | --- | --- |"]
    lines += [f"| {run.config.path} | {run.config.name} | {run.verdict} | {run.written:%Y-%m-%d %H:%M} UTC |"
              for run in runs]
    lines += ["", "The corners of the specification are these.", "",
              "| Corner | Process | Supply | Temperature | Resistors and capacitors |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} V | {corner.temp:g} C | {corner.res}, {corner.cap} |"
              for corner in main.config.corners]
    lines += ["", "Each figure is tagged with what was simulated to get it.", "",
              "| Tag | Meaning |", "| --- | --- |"]
    lines += [f"| {tag} | {meaning} |" for tag, meaning in TAGS.items()]

    lines += ["", "## Figures", "",
              "A figure is the worst of its runs at that corner, against the specification's limit. "
              "The corner column also gives the conditions of the worst run (signal `isig`, ambient `iamb`, "
              "mismatch sample)."]
    unmeasured = []
    for run in runs:
        lines += ["", f"From {run.describe()}:", "",
                  "| Row | Figure | Value | Limit | Corner | Tag | Status |", "| --- | --- | --- | --- | --- | --- | --- |"]
        for figure in figures(run):
            bench = run.config.benches.get(figure.row.bench, {})
            lines.append("| " + " | ".join(cell(text) for text in (
                row_text(figure.row), f"`{figure.row.figure}`", value_text(figure), figure.row.limit,
                corner_text(figure, "no_corners" in bench), figure.tag, figure.status)) + " |")
            if not figure.values:
                unmeasured.append(f"- {figure.row.name}: {figure.reason or 'the run gave no value'}")
        for check, item, text, status in layout_figures(run):
            lines.append("| " + " | ".join(cell(part) for part in (
                f"{check.upper()} of {item}", f"`{check}`", text, LAYOUT_LIMITS[check],
                "n/a", "layout", "met" if status == "pass" else status)) + " |")
    if unmeasured:
        lines += ["", "The rows that were not measured, with the run's reason:", "", *unmeasured]

    lines += ["", "## Plots", ""]
    for title, name, sentence in plots:
        lines += [f"### {title}", "", f"![{title}]({name})", "", sentence, ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.datasheet", description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help=f"folder of the sign-off runs (default: {RUNS})")
    parser.add_argument("--out", default=str(DATASHEET), help=f"datasheet (default: {DATASHEET})")
    parser.add_argument("--plots", default=str(PLOTS), help=f"folder for the plots (default: {PLOTS})")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        runs = [read_run(read_config(path), arguments.runs) for path in CONFIGS]
        if not LAYOUT_PICTURE.is_file():
            raise DatasheetError(f"{LAYOUT_PICTURE}: no such file; make layout-plot draws it")
        inputs = plots.read_inputs(runs[0])
        summary = summarise(runs, inputs, drawn_area(runs))
        drawn = plots.draw_all(runs[0], Path(arguments.plots), inputs)
        drawn.append(("Layout of the TIA core", LAYOUT_PICTURE,
                      "The TIA core as the layout script draws it, pictured by `make layout-plot`. The picture "
                      "is committed and is not made by the sign-off run, which extracts the same drawing."))
        text = markdown(runs, summary,
                        [(title, os.path.relpath(path, out.parent), sentence) for title, path, sentence in drawn])
    except (DatasheetError, plots.PlotError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {out} and {len(drawn) - 1} plots in {arguments.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
