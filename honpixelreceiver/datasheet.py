"""Datasheet of the pixel from the last sign-off run of each configuration."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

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


@dataclass
class Run:
    config: Config
    folder: Path
    verdict: str
    written: datetime
    values: list
    reasons: dict
    inputs: list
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
                                stretch=entry.get("stretch", False)))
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
        values.append(Value(name, corner, condition, value, netlist))
    return values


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
                scaled = f"{float(number) * 1e9:g} nA" if name in CURRENTS else number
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
        verdict, checks, inputs = report["verdict"], report["checks"], list(report["inputs"])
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


def cell(text):
    return str(text).replace("|", r"\|")


def markdown(runs, plots):
    """The datasheet text. runs holds the whole pixel's run first; plots holds (title, file, sentence)."""
    main = runs[0]
    lines = ["# honpixelreceiver datasheet", "",
             "This file is generated by `make datasheet` (honpixelreceiver/datasheet.py, with the plots from "
             "honpixelreceiver/plots.py) from the last sign-off runs. Do not edit it by hand.", "",
             "## Design", "", DESIGN,
             "## Sign-off runs", "",
             "Every figure below comes from one of these runs, which `make test` starts.", "",
             "| Configuration | Verdict | Report written |", "| --- | --- | --- |"]
    lines += [f"| {run.config.path} | {run.verdict} | {run.written:%Y-%m-%d %H:%M} UTC |" for run in runs]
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
                figure.row.about, f"`{figure.row.figure}`", value_text(figure), figure.row.limit,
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
        drawn = plots.draw_all(runs[0], Path(arguments.plots))
        drawn.append(("Layout of the TIA core", LAYOUT_PICTURE,
                      "The TIA core as the layout script draws it, pictured by `make layout-plot`. The picture "
                      "is committed and is not made by the sign-off run, which extracts the same drawing."))
        text = markdown(runs, [(title, os.path.relpath(path, out.parent), sentence) for title, path, sentence in drawn])
    except (DatasheetError, plots.PlotError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {out} and {len(drawn) - 1} plots in {arguments.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
