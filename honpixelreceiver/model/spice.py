"""Decks of the model bench: filled in, run one thread each, and their printed values read."""

import os
import re
import subprocess
from pathlib import Path

from honpixelreceiver.model import ModelError

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
PRINTED = re.compile(r"^(\S+) = (\S+)$", re.M)


def environment():
    """The corner's header, cells, folder and temperature that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run as a signoff command bench: {', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise ModelError(f"{name} names {values[name]}, which is not a file")
    try:
        temp = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP is not a number: {values['SIGNOFF_TEMP']!r}") from None
    return {"header": values["SIGNOFF_HEADER"], "netlist": values["SIGNOFF_NETLIST"],
            "folder": Path(values["SIGNOFF_DIR"]), "temp": temp, "corner": values["SIGNOFF_CORNER"]}


def fill(template, **fields):
    text = (DECKS / template).read_text()
    return text.format(root=ROOT, **fields)


def mismatch_header(header, seed):
    """The corner's header with device mismatch on and its own seed, as a signoff sample has."""
    text = Path(header).read_text()
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    seeded, seeds = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", switched, flags=re.M)
    if count != 1 or seeds != 1:
        raise ModelError(f"{header}: expected one MC_MM_SWITCH=0 and one seed option to set "
                         f"a mismatch sample, found {count} and {seeds}")
    return seeded


def run(deck, folder, name):
    """Run one deck in its own folder; its stdout, or ModelError with the log's end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err)
    text = (folder / f"{name}.log").read_text()
    errors = [line for line in (folder / f"{name}.err").read_text().splitlines()
              if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-8:])
        raise ModelError(f"{folder / name}.sp failed (exit {result.returncode}):\n{tail}")
    return text


def printed(text):
    """Every 'name = number' line of a log, by name."""
    values = {}
    for name, value in PRINTED.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def printed_value(values, name, where):
    if name not in values:
        raise ModelError(f"{where}: no line '{name} = number' was printed")
    return values[name]
