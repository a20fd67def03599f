"""Record of the benches run at the crossings, from the printouts that make crossings keeps."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_CONFIG = Path("crossings/crossings.toml")
DEFAULT_LOGS = Path("build/crossings")
DEFAULT_RECORD = Path("doc/crossings.md")
COMMAND = "make crossings"

# rx is the longest run, so it goes first to keep the parallel slots busy to the end
BENCHES = ("rx", "droop", "loop_tia", "loop_replica", "loop_rail", "loop_canceller", "noise",
           "startup", "trip", "selftest")

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ROW = re.compile(r"row ([A-Za-z0-9_]+), ([a-z][a-z ]*): (.+)$")
TRAILER = re.compile(r"Not a sign-off\. (Configured netlists|Schematic of [\w, ]+); runs in (\S+)$")
EXIT = re.compile(r"exit (\d+)$")


class CrossingsError(Exception):
    pass


@dataclass
class Point:
    where: str
    figures: dict = field(default_factory=dict)
    error: str = ""


@dataclass
class Run:
    corner: str
    bench: str
    command: str = ""
    exit_status: int = -1
    netlists: str = ""
    points: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    failures: list = field(default_factory=list)


# Configuration

def read_corners(config):
    """The crossings: the configuration's own corners, not those of the files it includes."""
    corners = read_config(config).get("corner")
    if not isinstance(corners, list) or not corners:
        raise CrossingsError(f"{config} has no [[corner]] of its own")
    names = [corner.get("name") for corner in corners]
    if not all(isinstance(name, str) and name for name in names):
        raise CrossingsError(f"{config}: a [[corner]] has no name")
    if len(set(names)) != len(names):
        raise CrossingsError(f"{config}: a corner name is used twice")
    return corners


def read_netlists(config):
    data = read_config(config)
    if "library" not in data and "include" in data:
        data = read_config(data["include"])
    netlist = data.get("library", {}).get("netlist")
    return Path(netlist).parent.as_posix() + "/" if netlist else "the schematics"


def read_config(config):
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise CrossingsError(f"cannot read the configuration {config}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{config}: not valid TOML ({error})")
    return data


def log_path(logs, corner, bench):
    return Path(logs) / f"{corner}.{bench}.log"


# Printouts

def parse_printout(text, corner, bench):
    """One run's printout: the command line, signoff's output and the exit status."""
    run = Run(corner, bench)
    lines = [line.rstrip() for line in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        run.failures.append("the printout is empty")
        return run

    if not lines[0].startswith("$ "):
        run.failures.append(f"line 1 is not the command: {lines[0]!r}")
    else:
        run.command = lines[0][2:].strip()
        lines = lines[1:]

    match = EXIT.match(lines[-1]) if lines else None
    if match:
        run.exit_status = int(match.group(1))
        lines = lines[:-1]
    else:
        run.failures.append("the run did not finish: the printout has no exit status")

    prefix = f"{bench} {corner}"
    for number, line in enumerate(lines, 2):
        if not line.strip():
            continue
        if line.startswith(prefix + " ") or line.startswith(prefix + ":"):
            read_point(run, line[len(prefix):], number)
        elif line.startswith("row "):
            match = ROW.match(line)
            if not match:
                run.failures.append(f"line {number} is not read: {line!r}")
                continue
            run.rows.append(match.groups())
        elif TRAILER.match(line):
            run.netlists = TRAILER.match(line).group(1).lower().removesuffix(" netlists")
        elif line.startswith("note:"):
            run.notes.append(line)
        elif line.startswith("SIGNOFF ERROR"):
            run.failures.append(line)
        else:
            run.failures.append(f"line {number} is not read: {line!r}")

    if run.exit_status > 0:
        run.failures.append(f"signoff sim exited with {run.exit_status}")
    if not run.points and not any(line.startswith("SIGNOFF ERROR") for line in run.failures):
        run.failures.append("no figures were printed")
    if not run.netlists and run.exit_status == 0:
        run.failures.append("the printout has no closing line from signoff sim")
    return run


def read_point(run, rest, number):
    where, separator, printed = rest.partition(": ")
    if not separator:
        run.failures.append(f"line {number} is not read: {run.bench} {run.corner}{rest!r}")
        return
    point = Point(where=where.strip())
    items = [item.strip() for item in printed.split(", ")]
    matches = [FIGURE.match(item) for item in items]
    if all(matches):
        point.figures = {match.group(1): match.group(2) for match in matches}
    else:
        point.error = printed.strip()
        run.failures.append(f"{point.where or 'the run'}: {point.error}")
    run.points.append(point)


def read_run(logs, corner, bench):
    path = log_path(logs, corner, bench)
    try:
        text = path.read_text()
    except FileNotFoundError:
        run = Run(corner, bench)
        run.failures.append(f"no printout ({path})")
        return run
    except (OSError, UnicodeDecodeError) as error:
        run = Run(corner, bench)
        run.failures.append(f"cannot read {path}: {error}")
        return run
    return parse_printout(text, corner, bench)


def check_figures(runs):
    """Every point of a bench must print the figures that its other points print."""
    names = figure_names(runs)
    for run in runs:
        for point in run.points:
            if point.error:
                continue
            for name in names:
                if name not in point.figures:
                    run.failures.append(f"{point.where or 'the run'}: no {name}")


def figure_names(runs):
    names = []
    for run in runs:
        for point in run.points:
            for name in point.figures:
                if name not in names:
                    names.append(name)
    return names


# Record

def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in body]
    return lines


def corner_table(corners):
    body = []
    for corner in corners:
        body.append([corner["name"], str(corner.get("process", "")), f"{corner.get('vdd', '')}",
                     f"{corner.get('temp', '')}", str(corner.get("res", "typical")),
                     str(corner.get("cap", "typical"))])
    return table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                 body)


def bench_section(bench, runs):
    lines = [f"## {bench}", ""]
    names = figure_names(runs)
    body = []
    for run in runs:
        if not run.points:
            body.append([run.corner, "", "failed"] + [""] * max(len(names) - 1, 0))
        for point in run.points:
            if point.error:
                cells = [f"failed: {point.error}"] + [""] * max(len(names) - 1, 0)
            else:
                cells = [point.figures.get(name, "missing") for name in names]
            body.append([run.corner, point.where] + cells)
    lines += table(["Crossing", "Point"] + (names or ["Figures"]), body)

    verdicts = [[run.corner, name, f"{status}: {detail}"] for run in runs for name, status, detail in run.rows]
    if verdicts:
        lines += ["", "Rows, as signoff printed them:", ""]
        lines += table(["Crossing", "Row", "Verdict"], verdicts)

    lines += ["", "Runs:", ""]
    body = [[run.corner, f"`{run.command}`" if run.command else "unknown",
             str(run.exit_status) if run.exit_status >= 0 else "none",
             run.netlists or "unknown"] for run in runs]
    lines += table(["Crossing", "Command", "Exit", "Netlists"], body)
    return lines


def render(corners, runs_by_bench, config):
    runs = [run for bench_runs in runs_by_bench.values() for run in bench_runs]
    failed = [run for run in runs if run.failures]
    unmet = [[run.corner, name, f"{status}: {detail}"] for run in runs
             for name, status, detail in run.rows if status != "met"]

    lines = [f"Generated by `{COMMAND}` (python3 -m honpixelreceiver.crossings record); do not edit.",
             "",
             "# Crossings",
             "",
             "Each block's shortest bench is run once at the crossings that the specification's "
             "ranges allow, beside the four locked corners that sign-off runs. They are the corners "
             f"of `{config}` and run outside CI. Every figure below was printed by `signoff sim` "
             "in the run named beside it, with the rows' own signal and ambient levels and no "
             "mismatch samples. The netlists column says which netlists it simulated (configured "
             "is the TIA core extracted from its layout, capacitance only, and the other blocks' "
             f"schematic netlists in {read_netlists(config)}). No model is run here. A row judged at a crossing that its "
             "locked corners leave out (reception_tt, power and power_budget name tt alone) is "
             "shown for information.",
             ""]
    lines += corner_table(corners)

    lines += ["", "## Summary", "",
              f"{len(runs)} runs at {len(corners)} crossings, {len(failed)} with a failure.", ""]
    body = []
    for corner in corners:
        cells = []
        for bench_runs in runs_by_bench.values():
            run = next(run for run in bench_runs if run.corner == corner["name"])
            cells.append("failed" if run.failures else "ok")
        body.append([corner["name"]] + cells)
    lines += table(["Crossing"] + list(runs_by_bench), body)
    if failed:
        lines += ["", "Failed runs:", ""]
        body = [[run.corner, run.bench, "; ".join(run.failures)] for run in failed]
        lines += table(["Crossing", "Bench", "Failure"], body)
    if unmet:
        lines += ["", "Rows not met, as signoff printed them:", ""]
        lines += table(["Crossing", "Row", "Verdict"], unmet)

    for bench, bench_runs in runs_by_bench.items():
        lines += [""] + bench_section(bench, bench_runs)
    return "\n".join(lines) + "\n"


def collect(config, logs, benches=BENCHES):
    corners = read_corners(config)
    runs_by_bench = {}
    for bench in benches:
        runs = [read_run(logs, corner["name"], bench) for corner in corners]
        check_figures(runs)
        runs_by_bench[bench] = runs
    return corners, runs_by_bench


def record(config, logs, out, benches=BENCHES):
    """Write the record, and return the runs that failed."""
    corners, runs_by_bench = collect(config, logs, benches)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(render(corners, runs_by_bench, config))
    return [run for runs in runs_by_bench.values() for run in runs if run.failures]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.crossings", description=__doc__)
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="the crossings' configuration")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("runs", help="print one 'crossing bench' line for each run, longest first")
    writer = commands.add_parser("record", help="write the record from the printouts")
    writer.add_argument("--logs", default=str(DEFAULT_LOGS), help="folder of the printouts")
    writer.add_argument("--out", default=str(DEFAULT_RECORD), help="the record")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "runs":
            corners = read_corners(arguments.config)
            for bench in BENCHES:
                for corner in corners:
                    print(corner["name"], bench)
            return 0
        failed = record(arguments.config, arguments.logs, arguments.out)
    except CrossingsError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2

    for run in failed:
        print(f"crossings: {run.corner} {run.bench}: {'; '.join(run.failures)}", file=sys.stderr)
    total = len(read_corners(arguments.config)) * len(BENCHES)
    print(f"{arguments.out}: {total} runs, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
