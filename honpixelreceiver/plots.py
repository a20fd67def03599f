"""Datasheet plots from the model bench's model.json files, the model comparison's figures and the
reception bench's waveforms."""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from honpixelreceiver.decode import DEFAULT_PATTERN, DecodeError, read_pattern
from honpixelreceiver.wrdata import read_table

MODEL_BENCH = "model"
MODEL_FILE = "model.json"
COMMAND_LOG = "command.log"
POST_LOG = "post.log"
COMPARE_BENCH = "model_compare"
COMPARE_FIGURES = ("signal_na", "model_rate", "errors", "chips", "transistor_rate", "rate_ratio")
RECEPTION_BENCH = "rx"
RECEPTION_CORNER = "tt"
RECEPTION_AT = {"isig": 40e-9, "iamb": 0.0}
RXD_HEADER = ["time", "v(rxd)", "v(vdd)"]
TIA_HEADER = ["time", "v(xdut.xcore.vtia)", "v(xdut.vtia3)", "v(xdut.xcore.xtia.o1)", "v(xdut.xcore.xtia.o2)",
              "v(xdut.vout)"]

# The first 24 chips of the payload, after the preamble has set the receiver up
RECEPTION_CHIPS = 24

SIZE_INCHES = (6, 4)
DPI = 100

CURVES = {
    "noise_density": ("freq_hz", "model_a2_hz", "spice_a2_hz"),
    "transimpedance": ("freq_hz", "ohm"),
    "compression": ("iin_a", "vout_v"),
    "ber_curve": ("signal_a", "ber"),
}
NUMBERS = ("ambient_a", "sensitivity_na", "noise_error_pct")
# Read where a run has them, and named as missing where it has not
LATER_NUMBERS = ("sensitivity_1e9_na",)
LATER_CURVES = {"chip_rate_curve": ("signal_a", "rate")}

BER_FLOOR = 1e-12
BER_MARKS = (1e-6, 1e-9)
SIGNAL_MARK_NA = 40


class PlotError(Exception):
    pass


@dataclass
class Model:
    path: Path
    corner: str
    ambient_a: float
    parameters: dict
    curves: dict
    sensitivity_na: float
    noise_error_pct: float
    sensitivity_1e9_na: float = None
    printed: dict = field(default_factory=dict)

    def lacks(self, key):
        """The plain words for a key that this model.json does not hold."""
        return f"no {key} in {self.path.parent.name}/{MODEL_FILE}"


@dataclass
class Compare:
    corner: str
    folder: Path
    signal_na: float
    model_rate: float
    errors: int
    chips: int
    transistor_rate: float
    rate_ratio: float

    @property
    def rate(self):
        return self.errors / self.chips


# Inputs

def read_model(path):
    """A model bench's model.json, every curve as numpy arrays of one length."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: expected an object at the top")
    missing = [key for key in ("corner", "parameters", *NUMBERS, *CURVES) if key not in data]
    if missing:
        raise PlotError(f"{path}: missing keys: {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not isinstance(data["parameters"], dict):
        raise PlotError(f"{path}: corner must be a name and parameters an object")
    numbers = {key: _number(path, key, data[key]) for key in NUMBERS}
    for name, value in data["parameters"].items():
        _number(path, f"parameters.{name}", value)

    later = {key: _number(path, key, data[key]) for key in LATER_NUMBERS if key in data}

    curves = {curve: _curve(path, curve, keys, data[curve]) for curve, keys in CURVES.items()}
    curves |= {curve: _curve(path, curve, keys, data[curve]) for curve, keys in LATER_CURVES.items() if curve in data}
    if "chip_rate_curve" in curves and np.any((curves["chip_rate_curve"]["rate"] < 0)
                                              | (curves["chip_rate_curve"]["rate"] > 1)):
        raise PlotError(f"{path}: chip_rate_curve.rate holds a rate outside 0 to 1")
    return Model(path, data["corner"], numbers["ambient_a"], data["parameters"], curves,
                 numbers["sensitivity_na"], numbers["noise_error_pct"], later.get("sensitivity_1e9_na"))


def _curve(path, curve, keys, block):
    if not isinstance(block, dict) or set(block) != set(keys):
        raise PlotError(f"{path}: {curve} must hold exactly {', '.join(keys)}")
    arrays = {key: _array(path, f"{curve}.{key}", block[key]) for key in keys}
    if len({len(array) for array in arrays.values()}) != 1:
        raise PlotError(f"{path}: the lists of {curve} differ in length")
    if np.any(np.diff(arrays[keys[0]]) <= 0):
        raise PlotError(f"{path}: {curve}.{keys[0]} does not rise")
    return arrays


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not a finite number: {value!r}")
    return float(value)


def _array(path, name, values):
    if not isinstance(values, list) or len(values) < 2:
        raise PlotError(f"{path}: {name} must be a list of two or more numbers")
    return np.array([_number(path, name, value) for value in values])


def read_printed(path):
    """The 'name = number' lines that a bench printed into its log. Other lines are not figures."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not a text file") from None
    printed = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise PlotError(f"{path} line {number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number}: {name} is not finite: {word!r}")
        if name in printed:
            raise PlotError(f"{path} line {number}: {name} is printed twice")
        printed[name] = value
    return printed


def corner_of(folder, corners):
    """The corner whose name a run folder starts with (tt, or tt_iamb_5e-07)."""
    found = [corner for corner in corners if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(found) != 1:
        raise PlotError(f"{folder}: the run folder names no corner of {', '.join(corners)}")
    return found[0]


def find_models(run):
    """The model of each corner of the run, at the lowest ambient where the bench ran at several."""
    folder = run.folder / "spec" / MODEL_BENCH
    models = {}
    for path in sorted(folder.glob(f"*/{MODEL_FILE}")):
        model = read_model(path)
        if path.parent.name != model.corner and not path.parent.name.startswith(model.corner + "_"):
            raise PlotError(f"{path} says corner {model.corner}, but its run folder is {path.parent.name}")
        model.printed = read_printed(path.parent / COMMAND_LOG)
        if model.corner not in models or model.ambient_a < models[model.corner].ambient_a:
            models[model.corner] = model
    wanted = [corner.name for corner in run.config.corners]
    missing = [corner for corner in wanted if corner not in models]
    if missing:
        raise PlotError(f"{folder}: no {MODEL_FILE} for {', '.join(missing)} in the run of the model bench "
                        f"(the model bench writes one in each corner's run folder)")
    return {corner: models[corner] for corner in wanted}


def read_compare(folder, corner):
    """The model comparison's printed figures in one run folder, checked against each other."""
    printed = read_printed(Path(folder) / COMMAND_LOG)
    missing = [name for name in COMPARE_FIGURES if name not in printed]
    if missing:
        raise PlotError(f"{folder / COMMAND_LOG}: the comparison printed no {', '.join(missing)}")
    compare = Compare(corner, Path(folder), *(printed[name] for name in COMPARE_FIGURES))
    for name in ("errors", "chips"):
        value = getattr(compare, name)
        if value != int(value) or value < 0:
            raise PlotError(f"{folder / COMMAND_LOG}: {name} = {value:g} is not a count")
        setattr(compare, name, int(value))
    if compare.errors == 0 or compare.errors > compare.chips:
        raise PlotError(f"{folder / COMMAND_LOG}: {compare.errors} errors in {compare.chips} chips")
    if not math.isclose(compare.transistor_rate, compare.rate, rel_tol=1e-3):
        raise PlotError(f"{folder / COMMAND_LOG}: transistor_rate = {compare.transistor_rate:g} is not "
                        f"errors over chips ({compare.errors} / {compare.chips})")
    if compare.signal_na <= 0:
        raise PlotError(f"{folder / COMMAND_LOG}: signal_na = {compare.signal_na:g} is not a signal")
    return compare


def find_compares(run):
    """The model comparison of each corner where it ran, and why the others have none."""
    corners = [corner.name for corner in run.config.corners]
    folder = run.folder / "spec" / COMPARE_BENCH
    compares, absent = {}, {}
    for path in sorted(folder.glob(f"*/{COMMAND_LOG}")):
        corner = corner_of(path.parent, corners)
        if corner in compares or corner in absent:
            raise PlotError(f"{folder}: two runs of the comparison at {corner}")
        if any(name in read_printed(path) for name in COMPARE_FIGURES):
            compares[corner] = read_compare(path.parent, corner)
        else:
            absent[corner] = f"it printed no figures at {corner} ({last_word(path)})"
    absent |= {corner: f"it did not run at {corner}" for corner in corners if corner not in compares | absent}
    return compares, {corner: absent[corner] for corner in corners if corner in absent}


def last_word(path):
    """A log's first line that names an error, or else its last line, as signoff quotes a failed tool."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"\berror\b", line, re.I)]
    return (errors or lines[-1:] or ["an empty log"])[0][:200]


def read_latency(folder):
    """The latency that the reception bench's decoder printed in its run folder, in ns."""
    path = Path(folder) / POST_LOG
    printed = read_printed(path)
    if "latency_ns" not in printed:
        raise PlotError(f"{path}: the decoder printed no latency_ns")
    if printed["latency_ns"] < 0:
        raise PlotError(f"{path}: latency_ns = {printed['latency_ns']:g} is negative")
    return printed["latency_ns"]


def find_reception(run):
    """The reception bench's run folder at tt, 40 nA and no ambient. signoff spells the numbers as the
    row or the command line gave them (0 or 0.0), so the folder is found by value."""
    folder = run.folder / "spec" / RECEPTION_BENCH
    found = []
    for path in sorted(folder.glob(f"{RECEPTION_CORNER}_*")):
        pairs = re.findall(r"([A-Za-z]\w*?)_([-+0-9.eE]+)(?=_|$)", path.name[len(RECEPTION_CORNER) + 1:])
        try:
            at = {name: float(value) for name, value in pairs}
        except ValueError:
            continue
        if at.keys() == RECEPTION_AT.keys() and all(math.isclose(at[name], value, rel_tol=1e-6, abs_tol=1e-15)
                                                    for name, value in RECEPTION_AT.items()):
            found.append(path)
    wanted = ", ".join(f"{name} = {value:g}" for name, value in RECEPTION_AT.items())
    if len(found) != 1:
        raise PlotError(f"{folder}: expected one run folder at {RECEPTION_CORNER} with {wanted}, found {len(found)}")
    return found[0]


@dataclass
class Reception:
    time_us: np.ndarray
    vout: np.ndarray
    rxd: np.ndarray
    pattern: object
    latency_ns: float


def read_reception(folder, pattern_path=DEFAULT_PATTERN):
    """Time in us, vout and rxd in V, the chips sent and the decoder's latency, from one run of the
    reception bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder of the reception bench")
    rxd = read_table(folder / "rxd.txt", RXD_HEADER, PlotError, what="rxd waveform")
    tia = read_table(folder / "tia.txt", TIA_HEADER, PlotError, what="TIA waveform")
    if len(rxd) != len(tia) or not np.array_equal(rxd[:, 0], tia[:, 0]):
        raise PlotError(f"{folder}: rxd.txt and tia.txt have different time points")
    try:
        pattern = read_pattern(pattern_path)
    except DecodeError as error:
        raise PlotError(str(error)) from None
    return Reception(rxd[:, 0] * 1e6, tia[:, 5], rxd[:, 1], pattern, read_latency(folder))


# Drawing

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def _save(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "honpixelreceiver/plots.py (make datasheet)"})
    pyplot.close(figure)
    return path


def plot_noise(models, path):
    figure, (top, bottom) = _figure(2)
    for corner, model in models.items():
        gain = model.curves["transimpedance"]
        line, = top.loglog(gain["freq_hz"], gain["ohm"] / 1e3, label=corner)
        noise = model.curves["noise_density"]
        bottom.loglog(noise["freq_hz"], np.sqrt(noise["model_a2_hz"]) * 1e12, color=line.get_color(), label=corner)
        bottom.loglog(noise["freq_hz"], np.sqrt(noise["spice_a2_hz"]) * 1e12, color=line.get_color(),
                      linestyle="--")
    top.set_ylabel("transimpedance (kohm)")
    bottom.set_ylabel("input noise (pA/rtHz)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize="small")
    bottom.set_title("model solid, .noise dashed", fontsize="small")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    return _save(figure, path)


def plot_ber(models, compares, path):
    figure, _ = ber_figure(models, compares)
    return _save(figure, path)


def ber_figure(models, compares):
    """The error rate plot: each corner's BER curve, and where the comparison ran, the transistors'
    chip error rate on the model's nominal chip error rate."""
    figure, (axes,) = _figure()
    for corner, model in models.items():
        curve = model.curves["ber_curve"]
        shown = curve["ber"] > 0
        line, = axes.semilogy(curve["signal_a"][shown] * 1e9, curve["ber"][shown], marker=".", label=corner)
        rate = model.curves.get("chip_rate_curve")
        if corner in compares and rate is not None:
            shown = rate["rate"] > 0
            axes.semilogy(rate["signal_a"][shown] * 1e9, rate["rate"][shown], color=line.get_color(),
                          linestyle="--")
        if corner in compares:
            point = compares[corner]
            axes.semilogy([point.signal_na], [point.rate], color=line.get_color(), marker="x", markersize=9,
                          markeredgewidth=2, linestyle="none")
    axes.axvline(SIGNAL_MARK_NA, color="grey", linestyle=":")
    for mark in BER_MARKS:
        axes.axhline(mark, color="grey", linestyle=":")
    axes.set_ylim(BER_FLOOR, 1)
    axes.set_xlabel("peak signal (nA)")
    axes.set_ylabel("error rate")
    axes.set_title("bit error rate at 3 sigma of offset (solid), nominal chip error rate (dashed), "
                   "transistors (x)", fontsize="small")
    axes.legend(fontsize="small")
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def plot_compression(model, path):
    figure, (axes,) = _figure()
    curve = model.curves["compression"]
    axes.semilogx(curve["iin_a"] * 1e9, curve["vout_v"] * 1e3)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("TIA output (mV)")
    axes.set_title(f"model at {model.corner}", fontsize="small")
    axes.grid(True, which="both", alpha=0.3)
    return _save(figure, path)


def reception_window(reception):
    """Start and end in us of the payload's first chips, which the waveform must cover."""
    pattern, time_us = reception.pattern, reception.time_us
    start_us = (pattern.t0_ns + pattern.payload_first_chip * pattern.chip_ns) / 1e3
    end_us = start_us + RECEPTION_CHIPS * pattern.chip_ns / 1e3
    if time_us[0] > start_us or time_us[-1] < end_us:
        raise PlotError(f"the reception waveform runs from {time_us[0]:.2f} to {time_us[-1]:.2f} us "
                        f"and does not cover {start_us:.2f} to {end_us:.2f} us")
    return start_us, end_us


def received_light(pattern, latency_ns):
    """(start, end) in us of each light chip as rxd should give it, the sent chip delayed by the
    channel's latency. The decoder takes the latency from the light's half level, edge_ns / 2
    after the chip boundary."""
    spans = []
    for index, light in enumerate(pattern.chips):
        if light:
            begin_ns = pattern.chip_start_ns(index) + latency_ns
            spans.append((begin_ns / 1e3, (begin_ns + pattern.chip_ns) / 1e3))
    return spans


def plot_reception(reception, path):
    start_us, end_us = reception_window(reception)
    time_us = reception.time_us
    shown = (time_us >= start_us) & (time_us <= end_us)

    figure, (top, bottom) = _figure(2)
    for begin, end in received_light(reception.pattern, reception.latency_ns):
        if begin < end_us and end > start_us:
            for axes in (top, bottom):
                axes.axvspan(max(begin, start_us), min(end, end_us), color="gold", alpha=0.3, linewidth=0)
    top.plot(time_us[shown], reception.vout[shown] * 1e3)
    top.set_ylabel("vout (mV)")
    bottom.plot(time_us[shown], reception.rxd[shown])
    bottom.set_ylabel("rxd (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"40 nA peak, no ambient, tt; light chips shaded {reception.latency_ns:.0f} ns late, "
                  "the measured latency", fontsize="small")
    return _save(figure, path)


@dataclass
class Inputs:
    models: dict
    compares: dict
    absent_compares: dict
    reception: Reception


def read_inputs(run):
    """Everything the plots and the summary read from a run, read and checked before any drawing."""
    models = find_models(run)
    compares, absent = find_compares(run)
    reception = read_reception(find_reception(run))
    reception_window(reception)
    return Inputs(models, compares, absent, reception)


def compare_sentence(inputs):
    """What the comparison points of the error rate plot are, and where there are none."""
    if not inputs.compares:
        return (f"The plot has no transistor points, because {COMPARE_BENCH} gave none: "
                f"{'; '.join(inputs.absent_compares.values())}.")
    parts = []
    for corner, point in inputs.compares.items():
        curve = "" if "chip_rate_curve" in inputs.models[corner].curves else \
            f" ({inputs.models[corner].lacks('chip_rate_curve')}, so the point stands alone)"
        parts.append(f"{point.errors} errors in {point.chips:,} chips at {point.signal_na:.3g} nA at {corner}{curve}")
    text = (f"The crosses are the transistors' chip error rate in the long transient of {COMPARE_BENCH} (tag "
            f"extracted core), {'; '.join(parts)}, each drawn on the model's dashed chip error rate of the nominal "
            f"pixel at its corner.")
    if inputs.absent_compares:
        text += f" {COMPARE_BENCH} gave no point at the other corners: {'; '.join(inputs.absent_compares.values())}."
    return text


def draw_all(run, folder, inputs=None):
    """Every plot of the datasheet as (title, path, sentence). Every input is read before the first
    plot is drawn, so a bad one leaves the committed plots as they were."""
    inputs = inputs or read_inputs(run)
    models = inputs.models
    source = run.describe()
    typical = models[RECEPTION_CORNER]
    simulated = "extracted core" if run.extracted else "schematic"
    return [
        ("Transimpedance and input noise", plot_noise(models, folder / "noise.png"),
         f"Transimpedance and input-referred noise density at every corner from the model (tag model), with the "
         f".noise density it was fitted to dashed, from the model bench of {source}."),
        ("Bit error rate", plot_ber(models, inputs.compares, folder / "ber.png"),
         f"Bit error rate against peak signal at every corner from the model (tag model), from the model bench "
         f"of {source}, with 40 nA and rates of 1e-6 and 1e-9 dotted. {compare_sentence(inputs)}"),
        ("Reception at 40 nA", plot_reception(inputs.reception, folder / "reception.png"),
         f"The TIA output and `rxd` over the first {RECEPTION_CHIPS} chips of the payload at 40 nA peak with no "
         f"ambient at tt (tag {simulated}), from the reception bench of {source}. The light chips are shaded "
         f"as they should arrive, {inputs.reception.latency_ns:.0f} ns after they were sent, the latency that "
         f"the decoder measured in the same run."),
        ("Compression", plot_compression(typical, folder / "compression.png"),
         f"TIA output against input current at {typical.corner} from the model (tag model), from the model bench "
         f"of {source}."),
    ]
