"""Datasheet plots from the model bench's model.json files and the reception bench's waveforms."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from honpixelreceiver.decode import DEFAULT_PATTERN, DecodeError, read_pattern
from honpixelreceiver.wrdata import read_table

MODEL_BENCH = "model"
MODEL_FILE = "model.json"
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

    curves = {}
    for curve, keys in CURVES.items():
        block = data[curve]
        if not isinstance(block, dict) or set(block) != set(keys):
            raise PlotError(f"{path}: {curve} must hold exactly {', '.join(keys)}")
        arrays = {key: _array(path, f"{curve}.{key}", block[key]) for key in keys}
        if len({len(array) for array in arrays.values()}) != 1:
            raise PlotError(f"{path}: the lists of {curve} differ in length")
        if np.any(np.diff(arrays[keys[0]]) <= 0):
            raise PlotError(f"{path}: {curve}.{keys[0]} does not rise")
        curves[curve] = arrays
    return Model(path, data["corner"], numbers["ambient_a"], data["parameters"], curves,
                 numbers["sensitivity_na"], numbers["noise_error_pct"])


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not a finite number: {value!r}")
    return float(value)


def _array(path, name, values):
    if not isinstance(values, list) or len(values) < 2:
        raise PlotError(f"{path}: {name} must be a list of two or more numbers")
    return np.array([_number(path, name, value) for value in values])


def find_models(run):
    """The model of each corner of the run, at the lowest ambient where the bench ran at several."""
    folder = run.folder / "spec" / MODEL_BENCH
    models = {}
    for path in sorted(folder.glob(f"*/{MODEL_FILE}")):
        model = read_model(path)
        if path.parent.name != model.corner and not path.parent.name.startswith(model.corner + "_"):
            raise PlotError(f"{path} says corner {model.corner}, but its run folder is {path.parent.name}")
        if model.corner not in models or model.ambient_a < models[model.corner].ambient_a:
            models[model.corner] = model
    wanted = [corner.name for corner in run.config.corners]
    missing = [corner for corner in wanted if corner not in models]
    if missing:
        raise PlotError(f"{folder}: no {MODEL_FILE} for {', '.join(missing)} in the run of the model bench "
                        f"(the model bench writes one in each corner's run folder)")
    return {corner: models[corner] for corner in wanted}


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


def read_reception(folder, pattern_path=DEFAULT_PATTERN):
    """Time in us, vout and rxd in V, and the chips sent, from one run of the reception bench."""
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
    return rxd[:, 0] * 1e6, tia[:, 5], rxd[:, 1], pattern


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


def plot_ber(models, path):
    figure, (axes,) = _figure()
    for corner, model in models.items():
        curve = model.curves["ber_curve"]
        shown = curve["ber"] > 0
        axes.semilogy(curve["signal_a"][shown] * 1e9, curve["ber"][shown], marker=".", label=corner)
    axes.axvline(40, color="grey", linestyle=":")
    axes.axhline(1e-6, color="grey", linestyle=":")
    axes.set_xlabel("peak signal (nA)")
    axes.set_ylabel("bit error rate")
    axes.legend(fontsize="small")
    axes.grid(True, which="both", alpha=0.3)
    return _save(figure, path)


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
    time_us, _, _, pattern = reception
    start_us = (pattern.t0_ns + pattern.payload_first_chip * pattern.chip_ns) / 1e3
    end_us = start_us + RECEPTION_CHIPS * pattern.chip_ns / 1e3
    if time_us[0] > start_us or time_us[-1] < end_us:
        raise PlotError(f"the reception waveform runs from {time_us[0]:.2f} to {time_us[-1]:.2f} us "
                        f"and does not cover {start_us:.2f} to {end_us:.2f} us")
    return start_us, end_us


def plot_reception(reception, path):
    time_us, vout, rxd, pattern = reception
    start_us, end_us = reception_window(reception)
    shown = (time_us >= start_us) & (time_us <= end_us)

    figure, (top, bottom) = _figure(2)
    chip_us = pattern.chip_ns / 1e3
    for index, light in enumerate(pattern.chips):
        begin = pattern.t0_ns / 1e3 + index * chip_us
        if light and begin < end_us and begin + chip_us > start_us:
            for axes in (top, bottom):
                axes.axvspan(max(begin, start_us), min(begin + chip_us, end_us), color="gold", alpha=0.3, linewidth=0)
    top.plot(time_us[shown], vout[shown] * 1e3)
    top.set_ylabel("vout (mV)")
    bottom.plot(time_us[shown], rxd[shown])
    bottom.set_ylabel("rxd (V)")
    bottom.set_xlabel("time (us)")
    top.set_title("40 nA peak, no ambient, tt; light chips shaded", fontsize="small")
    return _save(figure, path)


def draw_all(run, folder):
    """Every plot of the datasheet as (title, path, sentence). Every input is read before the first
    plot is drawn, so a bad one leaves the committed plots as they were."""
    models = find_models(run)
    reception = read_reception(find_reception(run))
    reception_window(reception)
    source = run.describe()
    typical = models[RECEPTION_CORNER]
    simulated = "extracted core" if run.extracted else "schematic"
    return [
        ("Transimpedance and input noise", plot_noise(models, folder / "noise.png"),
         f"Transimpedance and input-referred noise density at every corner from the model (tag model), with the "
         f".noise density it was fitted to dashed, from the model bench of {source}."),
        ("Bit error rate", plot_ber(models, folder / "ber.png"),
         f"Bit error rate against peak signal at every corner from the model (tag model), from the model bench "
         f"of {source}, with 40 nA and a rate of 1e-6 dotted."),
        ("Reception at 40 nA", plot_reception(reception, folder / "reception.png"),
         f"The TIA output and `rxd` over the first {RECEPTION_CHIPS} chips of the payload at 40 nA peak with no "
         f"ambient at tt (tag {simulated}), from the reception bench of {source}."),
        ("Compression", plot_compression(typical, folder / "compression.png"),
         f"TIA output against input current at {typical.corner} from the model (tag model), from the model bench "
         f"of {source}."),
    ]
