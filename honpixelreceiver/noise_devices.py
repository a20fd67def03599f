"""Input noise by device and by block, from the generators that benches/noise_devices.sp integrates."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from honpixelreceiver.wrdata import read_value

GENERATORS_FILE = "generators.txt"
BALANCE_FILE = "balance.txt"
DECK_FILE = "run.sp"
SUM_TOLERANCE = 0.01
BALANCE_LIMIT_MV = 50.0
TOP_COUNT = 10

CONFIG = "noise/noise.toml"
BENCH = "noise_devices"
DEFAULT_ROOT = Path("build/noise")
DEFAULT_RECORD = Path("doc/noise.md")
DEFAULT_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

LINE = re.compile(r"^([io]noise_total)(?:[._](\S+))? = (\S+)$")

# Instance paths below xdut.xcore, first match wins. The rail's groups carry the names of
# the model's rail terms and hold the same devices, so the two splits can be read together.
GROUPS = (
    # stage 1 is two copies of the stage in parallel, xs1 and xs1b
    ("stage 1 input", ("xtia.xs1.xmn*", "xtia.xs1b.xmn*")),
    ("stage 1 diode", ("xtia.xs1.xmd*", "xtia.xs1b.xmd*")),
    ("stage 1 shunt", ("xtia.xs1.xms*", "xtia.xs1b.xms*")),
    ("stage 2", ("xtia.xs2.*",)),
    ("stage 3", ("xtia.xs3.*",)),
    ("Rf", ("xtia.xmrf",)),
    ("swing clamp", ("xtia.xmclamp",)),
    ("swing clamp gate", ("xbias.xmclr*", "xbias.xmpclr", "xbias.xmnclr")),
    ("shunt-gate generator", ("xtia.xmcs1", "xbias.xmnics")),
    ("shunt-gate filter resistor", ("xbias.xrcs",)),
    ("servo pair", ("xbias.xm1s", "xbias.xm2s")),
    ("servo mirror", ("xbias.xm3s",)),
    ("servo output", ("xbias.xm4s",)),
    ("servo tail", ("xbias.xmts*",)),
    ("servo zero resistor", ("xbias.xrzpass",)),
    ("pass devices", ("xbias.xmpass", "xbias.xmpass3")),
    ("rail reservoirs and tie", ("xbias.xmcr*", "xbias.xmcpass", "xbias.xrtie*")),
    ("replica", ("xbias.xreplica.*", "xbias.xmcsr", "xbias.xmncsr", "xbias.xmnret", "xbias.xmpa",
                 "xbias.xmpc")),
    ("reference", ("xbias.xmpq*", "xbias.xmnq*", "xbias.xmnref[12]", "xbias.xmnp[12]",
                   "xbias.xmpp[12]")),
    ("Rf replica loop", ("xbias.xmcopy", "xbias.xrref", "xbias.xm[1234]r", "xbias.xmtr*", "xbias.xmcfb")),
    ("post amplifier", ("xpost.*", "xbias.xmpnpa", "xbias.xmnnpa", "xbias.xmnppa", "xbias.xmpppa")),
    ("ambient sink", ("xtia.xmsink",)),
    ("ambient canceller", ("xbias.xm[1234]c*", "xbias.xmtc*")),
    ("injector", ("xinj.*", "xbias.xmninj", "xbias.xmpinj")),
)
RAIL_GROUPS = ("servo pair", "servo mirror", "servo output", "servo tail", "servo zero resistor",
               "pass devices", "replica", "reference")
OTHER = "other"
TESTBENCH = "testbench"

GENERATOR_NAMES = {
    "id": "channel thermal",
    "1overf": "flicker",
    "thermal": "thermal",
    "rd": "drain resistance",
    "rs": "source resistance",
    "rg": "gate resistance",
    "igs": "gate current",
    "igd": "gate current",
    "igb": "gate current",
    "rbps": "body resistance",
    "rbpd": "body resistance",
    "rbpb": "body resistance",
    "rbsb": "body resistance",
    "rbdb": "body resistance",
}
RESISTOR_PARTS = {"rnoise": "body", "rend1": "head", "rend2": "head"}


class NoiseDevicesError(Exception):
    pass


@dataclass
class Generator:
    name: str
    instance: str
    kind: str
    output_v2: float
    input_a2: float


@dataclass
class Run:
    corner: str
    folder: Path
    description: str
    output_total_v2: float
    input_total_a2: float
    balance_mv: float
    generators: list

    @property
    def in_rms_na(self):
        return 1e9 * math.sqrt(self.input_total_a2)

    @property
    def out_rms_mv(self):
        return 1e3 * math.sqrt(self.output_total_v2)

    @property
    def sum_ratio(self):
        return sum(generator.output_v2 for generator in self.generators) / self.output_total_v2

    @property
    def input_sum_ratio(self):
        return sum(generator.input_a2 for generator in self.generators) / self.input_total_a2


# Reading a run

def read_values(path):
    """Every 'noise_total[.NAME] = VALUE' line of ngspice's print, as two dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDevicesError(f"{path}: no such file")
    values = {"onoise_total": {}, "inoise_total": {}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseDevicesError(f"{path}:{number}: not a noise total: {line.strip()[:80]}")
        kind, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseDevicesError(f"{path}:{number}: not a number: {text}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseDevicesError(f"{path}:{number}: {value} is not a noise power")
        name = name or ""
        if name in values[kind]:
            raise NoiseDevicesError(f"{path}:{number}: {kind} {name or 'total'} given twice")
        values[kind][name] = value
    for kind in values:
        if "" not in values[kind]:
            raise NoiseDevicesError(f"{path}: no {kind}")
        if values[kind][""] <= 0:
            raise NoiseDevicesError(f"{path}: {kind} is zero")
    if values["onoise_total"].keys() != values["inoise_total"].keys():
        raise NoiseDevicesError(f"{path}: the output and input generators differ")
    if len(values["onoise_total"]) < 2:
        raise NoiseDevicesError(f"{path}: no generator (was the noise summary asked for?)")
    return values


def leaves(names):
    """The generators: names with no longer name below them (a device's own total has)."""
    ordered = sorted(names)
    result = []
    for index, name in enumerate(ordered):
        following = ordered[index + 1] if index + 1 < len(ordered) else ""
        if not (following.startswith(name + ".") or following.startswith(name + "_")):
            result.append(name)
    return result


def split_generator(name):
    """Instance path below xdut.xcore and the generator's kind, from ngspice's name.

    MOS generators read m.xdut.xcore.xtia.xs1.xmn1.msky130_fd_pr__nfet_01v8_lvt.id, and the
    resistors that the simulation netlists put inside res_xhigh_po read
    r.xdut.xcore.xbias.r.xrcs.rnoise_thermal. The bench's own elements (rhold_thermal, the
    resistor that holds the offset trim) keep their bare name.
    """
    for separator in (".", "_"):
        device, mark, kind = name.rpartition(separator)
        if mark and kind in GENERATOR_NAMES:
            break
    else:
        raise NoiseDevicesError(f"generator {name}: unknown kind")
    if "." not in device:
        return device, kind
    parts = device.split(".")
    if len(parts) < 4 or parts[1:3] != ["xdut", "xcore"]:
        raise NoiseDevicesError(f"generator {name}: not below xdut.xcore")
    path = [part for part in parts[3:] if len(part) > 1 and not part.startswith("msky130")]
    if parts[0] == "r" and path and path[-1] in RESISTOR_PARTS:
        kind = f"{RESISTOR_PARTS[path.pop()]} {kind}"
    return ".".join(path), kind


def kind_words(kind):
    words = kind.split(" ")
    return " ".join(words[:-1] + [GENERATOR_NAMES[words[-1]]])


def group_of(instance):
    if "." not in instance:
        return TESTBENCH
    for group, patterns in GROUPS:
        if any(fnmatchcase(instance, pattern) for pattern in patterns):
            return group
    return OTHER


def read_balance(path):
    return read_value(path, "balance_mv", NoiseDevicesError)


def read_description(path):
    """The corner line that signoff writes at the top of the deck it runs."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDevicesError(f"{path}: no such file")
    first = path.read_text().splitlines()[:1]
    if not first or not first[0].startswith("* run at "):
        raise NoiseDevicesError(f"{path}: first line is not signoff's '* run at ...'")
    return first[0][len("* run at "):].strip()


def read_run(folder, corner, deck=True):
    folder = Path(folder)
    values = read_values(folder / GENERATORS_FILE)
    output, inputs = values["onoise_total"], values["inoise_total"]
    generators = []
    for name in leaves(name for name in output if name):
        instance, kind = split_generator(name)
        generators.append(Generator(name, instance, kind, output[name], inputs[name]))
    description = read_description(folder / DECK_FILE) if deck else corner
    return Run(corner, folder, description, output[""], inputs[""],
               read_balance(folder / BALANCE_FILE), generators)


def check(run):
    """The generators must add up to both totals, and the operating point must be balanced."""
    problems = []
    for label, ratio in (("output", run.sum_ratio), ("input", run.input_sum_ratio)):
        if abs(ratio - 1) > SUM_TOLERANCE:
            problems.append(f"the generators add up to {ratio:.4f} of the {label} total")
    if abs(run.balance_mv) > BALANCE_LIMIT_MV:
        problems.append(f"operating point {run.balance_mv:.1f} mV off balance")
    if problems:
        raise NoiseDevicesError(f"{run.folder}: " + "; ".join(problems))


# Shares

def group_shares(run):
    """(group, input rms in nA, share of the input power), largest first."""
    power = {}
    for generator in run.generators:
        group = group_of(generator.instance)
        power[group] = power.get(group, 0.0) + generator.input_a2
    rows = [(group, 1e9 * math.sqrt(value), value / run.input_total_a2) for group, value in power.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def rail_rms_na(run):
    """Input rms (nA) of the rail's groups together, the figure the model's rail terms give."""
    return 1e9 * math.sqrt(sum(generator.input_a2 for generator in run.generators
                               if group_of(generator.instance) in RAIL_GROUPS))


def flicker_share(run):
    return sum(generator.input_a2 for generator in run.generators
               if generator.kind.endswith("1overf")) / run.input_total_a2


def top_generators(run, count=TOP_COUNT):
    ordered = sorted(run.generators, key=lambda generator: (-generator.input_a2, generator.name))
    return [(generator, 1e9 * math.sqrt(generator.input_a2), generator.input_a2 / run.input_total_a2)
            for generator in ordered[:count]]


# Record

def table(header, rows, text_columns=1):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("---" if index < text_columns else "---:" for index in range(len(header))) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def command(corner, root):
    return (f"signoff sim {CONFIG} {BENCH} --corner {corner} -j 1 --samples 0 "
            f"--out {Path(root) / corner}")


def corner_section(run, root):
    lines = [f"## {run.corner}", ""]
    lines.append(f"The run at {run.description} (`{command(run.corner, root)}`) reads "
                 f"{run.in_rms_na:.2f} nA rms at the input and {run.out_rms_mv:.3f} mV rms at `vout`. "
                 f"Its {len(run.generators)} generators add up to {run.sum_ratio:.4f} of the output total "
                 f"and {run.input_sum_ratio:.4f} of the input total, and `vout` sits "
                 f"{run.balance_mv:.1f} mV from `vstar`. Flicker makes {100 * flicker_share(run):.1f}% "
                 "of the input power.")
    lines += ["", "### By group", ""]
    lines += table(["Group", "Input noise (nA rms)", "Share of power (%)"],
                   [[group, f"{rms:.3f}", f"{100 * share:.1f}"] for group, rms, share in group_shares(run)])
    lines += ["", f"The rail's groups ({', '.join(RAIL_GROUPS)}) make {rail_rms_na(run):.2f} nA rms "
              "together. The model's rail terms of the same names estimate that figure without flicker."]
    lines += ["", f"### The {TOP_COUNT} largest generators", ""]
    lines += table(["Instance", "Generator", "Group", "Input noise (nA rms)", "Share of power (%)"],
                   [[f"`{generator.instance}`", kind_words(generator.kind), group_of(generator.instance),
                     f"{rms:.3f}", f"{100 * share:.1f}"]
                    for generator, rms, share in top_generators(run)], text_columns=3)
    return lines


def render(runs, root):
    names = [run.corner for run in runs]
    corners = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    lines = [f"Generated by `make noise-devices` (python3 -m honpixelreceiver.noise_devices record); do not edit.",
             "",
             "# Input noise by device",
             "",
             "The input-referred noise of the pixel is integrated from 100 kHz to 5 MHz at zero ambient, "
             "as in the noise bench, and split here into the generators that make it. "
             "`benches/noise_devices.sp` runs the same circuit, operating point and .noise as that bench "
             "and keeps every generator's integral, at the output and referred to the current into `pd`. "
             f"The figures come from the schematic at {corners}, with res_xhigh_po's temperature coefficient "
             "restored in the simulation netlists. The TIA core is its schematic, which carries no wire load "
             "since the layout was drawn, because the split needs the schematic's device names. The "
             "extracted core's noise is within 0.4% of the schematic's (see Schematic and extracted TIA "
             "core). No model is run here, and no mismatch sample.",
             "",
             "Each generator's share is its input-referred power over the input total, and a group's "
             "rms current is the root of its generators' summed power. The res_xhigh_po bodies make noise here, because the simulation "
             "netlists give each body a linear resistor that carries its thermal noise (see Simulating the "
             "benches). A MOS device has a channel thermal and a flicker generator and the thermal noise of "
             "its series and body resistances, each listed on its own. ngspice forms its totals from the "
             "same integrals, so the sum check catches a generator lost or counted twice in the reading, "
             f"and every run must add up within {100 * SUM_TOLERANCE:.0f}%.",
             ""]
    for run in runs:
        lines += corner_section(run, root)
        lines.append("")
    return "\n".join(lines)


def record(root, corners, out):
    runs = []
    for corner in corners:
        run = read_run(Path(root) / corner / "spec" / BENCH / corner, corner)
        check(run)
        runs.append(run)
    Path(out).write_text(render(runs, root))


# Post step

def post(folder):
    run = read_run(folder, os.environ.get("SIGNOFF_CORNER", ""), deck=False)
    print(f"in_rms_na = {run.in_rms_na:.6g}")
    print(f"out_rms_mv = {run.out_rms_mv:.6g}")
    print(f"sum_ratio = {run.sum_ratio:.6g}")
    print(f"input_sum_ratio = {run.input_sum_ratio:.6g}")
    print(f"balance_mv = {run.balance_mv:.6g}")
    check(run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honpixelreceiver.noise_devices",
                                     description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    poster = commands.add_parser("post", help="print the totals and check the sum (signoff's post step)")
    poster.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    writer = commands.add_parser("record", help="write the record from the runs")
    writer.add_argument("--root", default=str(DEFAULT_ROOT), help="folder of the runs' --out folders")
    writer.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS))
    writer.add_argument("--out", default=str(DEFAULT_RECORD), help="the record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "post":
            if not arguments.dir:
                raise NoiseDevicesError("no run folder (set SIGNOFF_DIR or give --dir)")
            post(arguments.dir)
        else:
            record(arguments.root, arguments.corners, arguments.out)
    except NoiseDevicesError as error:
        print(f"noise_devices: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
