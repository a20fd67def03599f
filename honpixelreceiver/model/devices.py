"""Operating-point figures of the pixel's devices, and the kit's channel noise from them."""

import re

import numpy as np

from honpixelreceiver.model import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FIGURES = ("gm", "gmbs", "gds", "id", "vdseff", "cgg")
OP_LINE = re.compile(r"^@m\.(\S+?)\.msky130\S*\[(\w+)\] = (\S+)$", re.M)
RESISTOR_LINE = re.compile(r"^@r\.(\S+)\.r\.(\w+)\.rnoise\[resistance\] = (\S+)$", re.M)
CAPACITOR_LINE = re.compile(r"^@c\.(\S+)\.c1\[capacitance\] = (\S+)$", re.M)
NOISE_PARAMETER = re.compile(r"^\s*(rnoia|rnoib|tnoimod)\s+(\S+)\s*$", re.M)


def print_lines(devices):
    """ngspice lines that print what the model reads of every device."""
    lines = []
    for device in devices:
        if "fet" in device.model:
            name = device.spice_name
            lines.append("print " + " ".join(f"@{name}[{figure}]" for figure in FIGURES))
        elif "res_xhigh" in device.model:
            parent, instance = device.path.rsplit(".", 1)
            lines.append(f"print @r.{parent}.r.{instance}.rnoise[resistance]")
        elif "cap_mim" in device.model:
            lines.append(f"print @c.{device.path}.c1[capacitance]")
    return "\n".join(lines)


def model_lines(devices):
    """One showmod for the first device of each transistor model, in a fixed order."""
    firsts = {}
    for device in devices:
        if "fet" in device.model:
            firsts.setdefault(device.model, device)
    return list(firsts), "\n".join(f"showmod {device.spice_name} : rnoia rnoib tnoimod"
                                   for device in firsts.values())


class OperatingPoint:
    def __init__(self, text, models, devices):
        self.values = {}
        for path, figure, value in OP_LINE.findall(text):
            self.values.setdefault(path, {})[figure] = float(value)
        self.resistors = {f"{parent}.{instance}": float(value)
                          for parent, instance, value in RESISTOR_LINE.findall(text)}
        self.capacitors = {path: float(value) for path, value in CAPACITOR_LINE.findall(text)}

        found = NOISE_PARAMETER.findall(text)
        if len(found) != 3 * len(models):
            raise ModelError(f"expected the noise parameters of {len(models)} models, "
                             f"found {len(found)} values")
        self.noise = {}
        for index, model in enumerate(models):
            block = dict((name, float(value)) for name, value in found[3 * index:3 * index + 3])
            if block["tnoimod"] != 1:
                raise ModelError(f"{model}: tnoimod {block['tnoimod']:g}, and the model "
                                 "implements only the kit's tnoimod 1")
            self.noise[model] = block

        self.devices = {device.path: device for device in devices}
        for device in devices:
            if "fet" in device.model:
                have = self.values.get(device.path, {})
                if any(figure not in have for figure in FIGURES):
                    raise ModelError(f"{device.path}: operating point not printed in full")

    def __call__(self, path, figure):
        try:
            return self.values[path][figure]
        except KeyError:
            raise ModelError(f"no operating point {figure} for {path}") from None

    def resistor(self, path):
        if path not in self.resistors:
            raise ModelError(f"no resistance printed for {path}")
        return self.resistors[path]

    def drain_noise(self, path, temp):
        """Channel thermal noise (A^2/Hz) by the kit's tnoimod 1 partition.

        The part that the partition moves to the gate reaches the drain only through the
        source resistance, which these devices do not have, so it is left out as ngspice does.
        Flicker noise is left out.
        """
        device = self.devices[path]
        parameters = self.noise[device.model]
        gm, gmbs, gds = self(path, "gm"), self(path, "gmbs"), self(path, "gds")
        current, vdseff = abs(self(path, "id")), self(path, "vdseff")
        if vdseff <= 0 or current <= 0:
            return 0.0
        conductance = max(current / vdseff, 1e-9)
        beta, theta = parameters["rnoia"], parameters["rnoib"]
        total = (beta * (gm + gmbs) + gds) ** 2 - (theta * (gm + gmbs + gds)) ** 2
        return 4 * BOLTZMANN * (temp + 273.15) * total / conductance

    def total_noise(self, paths, temp):
        return sum(self.drain_noise(path, temp) for path in paths)


def complex_column(table, real, imag):
    return table[:, real] + 1j * table[:, imag]


def band_rms(freq, density, low, high):
    """Root of a density integrated by trapezoids from low to high, its ends interpolated."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if low < freq[0] or high > freq[-1] or low >= high:
        raise ModelError(f"the band {low:g} to {high:g} Hz is not inside the table's "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(np.log(grid), np.log(freq), density)
    return float(np.sqrt(np.trapezoid(values, grid)))
