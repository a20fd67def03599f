"""Input noise density of the pixel from its operating point.

Every generator is taken to stage 1's gate as a voltage and then to the input through the
admittance at pd, since a voltage at the input device's gate needs a current of v Y(f) at pd
to make the same output. Rf, the ambient sink and the swing clamp act at pd itself.
"""

from dataclasses import dataclass

import numpy as np

from honpixelreceiver.model import ModelError
from honpixelreceiver.model.devices import BOLTZMANN, CHARGE

BIAS = "xdut.xcore.xbias"
SHOT = "ambient shot"


@dataclass
class StageFigures:
    gm: float       # the input units together
    up: float       # what the rail drives: diode gm and gds, shunt gds
    output: float   # every conductance at the output
    gain: float
    shunt_gm: float


def stage_figures(stage, point):
    # The shunt gates follow vtia through their filter capacitor above its 80 kHz corner, so
    # a rail step moves a shunt's current only through its gds.
    gm = sum(point(d.path, "gm") for d in stage.inputs)
    up = (sum(point(d.path, "gm") + point(d.path, "gds") for d in stage.diodes)
          + sum(point(d.path, "gds") for d in stage.shunts))
    output = up + sum(point(d.path, "gds") for d in stage.inputs)
    shunt_gm = sum(point(d.path, "gm") for d in stage.shunts)
    return StageFigures(gm, up, output, gm / output, shunt_gm)


def core_terms(tia, point, temp):
    """Gate-referred densities (V^2/Hz) of the three stages' own devices."""
    first, second, third = (stage_figures(stage, point) for stage in tia.stages)

    def devices(stage):
        return [d.path for d in stage.inputs + stage.diodes + stage.shunts]

    one = tia.stages[0]
    return {
        "stage 1 input": point.total_noise([d.path for d in one.inputs], temp) / first.gm ** 2,
        "stage 1 diode": point.total_noise([d.path for d in one.diodes], temp) / first.gm ** 2,
        "stage 1 shunt": point.total_noise([d.path for d in one.shunts], temp) / first.gm ** 2,
        "stage 2": point.total_noise(devices(tia.stages[1]), temp) / (second.gm * first.gain) ** 2,
        "stage 3": point.total_noise(devices(tia.stages[2]), temp)
        / (third.gm * first.gain * second.gain) ** 2,
    }


def bias(name):
    return f"{BIAS}.{name}"


def conductance(point, names, figures=("gm", "gds")):
    return sum(point(bias(name), figure) for name in names for figure in figures)


def reservoir(point, rail):
    """Gate capacitance of the MOS capacitors on a rail (gate on the rail, the rest on ground)."""
    devices = [d for d in point.devices.values()
               if "fet" in d.model and d.nets[1] == rail and d.nets[0] == d.nets[2] == d.nets[3] == "0"]
    if not devices:
        raise ModelError(f"no MOS reservoir on {rail}")
    return sum(point(d.path, "cgg") for d in devices)


def rail_tie(point, rail, rail3):
    """Resistance of the tie between the two rails, its resistors taken in parallel."""
    paths = [d.path for d in point.devices.values()
             if "res" in d.model and set(d.nets[:2]) == {rail, rail3}]
    if not paths:
        raise ModelError(f"no resistor ties {rail} to {rail3}")
    return 1 / sum(1 / point.resistor(path) for path in paths)


def servo_tail(point):
    """The servo OTA's tail devices, every transistor with its drain on the tail node."""
    paths = [d.path for d in point.devices.values() if "fet" in d.model and d.nets[0] == bias("servo_tail")]
    if not paths:
        raise ModelError("no tail device on the rail servo's tail node")
    return paths


def rail_terms(tia, point, freq, temp):
    """Gate-referred densities (V^2/Hz against freq) of the rail servo and what it compares.

    The servo holds the replica's vstar on vref through the pass gates, so its OTA, the
    replica and the reference chain all move vtia, and the rail moves each stage's output
    through its loads. Stage 3 sits on vtia3, which has its own pass device and reservoir
    and a tie to vtia. The reservoirs and the OTA's tail are found by their connections, so
    their unit count is free.
    """
    s = 2j * np.pi * np.asarray(freq)
    first, second, third = (stage_figures(stage, point) for stage in tia.stages)
    noise = lambda *names: point.total_noise([bias(name) for name in names], temp)

    # replica: vstar against vtia
    # Its shunt gate is made from a unit at vstar, so a rise of vstar raises the shunt's
    # current into vstar, a negative conductance of about half the input units' gm.
    replica_inputs = [f"xreplica.xmn{index}" for index in range(1, 5)]
    replica_loads = ["xreplica.xmd1", "xreplica.xmd2", "xreplica.xms1", "xreplica.xms2"]
    up = (conductance(point, ["xreplica.xmd1", "xreplica.xmd2"])
          + conductance(point, ["xreplica.xms1", "xreplica.xms2"], ("gds",)))
    shunt_gm = conductance(point, ["xreplica.xms1", "xreplica.xms2"], ("gm",))
    ratio = point(bias("xmncsr"), "gm") / point(bias("xmcsr"), "gm")
    g_star = (up + conductance(point, replica_inputs) + point(bias("xmnret"), "gds")
              - shunt_gm * ratio)
    if g_star <= 0:
        raise ModelError("the replica's vstar node has no positive conductance")
    k_replica = up / g_star

    # reference chain
    g_ibias = conductance(point, ["xmnref1", "xmnref2"])
    g_pbias = conductance(point, ["xmpp1", "xmpp2"])
    gm_np = conductance(point, ["xmnp1", "xmnp2"], ("gm",))
    gm_pq = conductance(point, [f"xmpq{index}" for index in range(1, 7)], ("gm",))
    g_ref = conductance(point, ["xmnq1", "xmnq2", "xmnq3"])
    gm_copy = conductance(point, ["xmpa", "xmpc"], ("gm",))
    gm_return = point(bias("xmnret"), "gm")
    # OTA input (vstar - vref) per volt at pbias and at ibias
    per_pbias = -gm_copy / g_star + gm_pq / g_ref
    per_ibias = -gm_return / g_star - gm_np / g_pbias * per_pbias

    ota_input = {
        "replica": (noise(*replica_inputs, *replica_loads, "xmnret", "xmpa", "xmpc")
                    + noise("xmncsr", "xmcsr") * (shunt_gm / point(bias("xmcsr"), "gm")) ** 2)
        / g_star ** 2,
        "reference": noise(*[f"xmpq{index}" for index in range(1, 7)], "xmnq1", "xmnq2", "xmnq3")
        / g_ref ** 2
        + noise("xmnp1", "xmnp2", "xmpp1", "xmpp2") / g_pbias ** 2 * per_pbias ** 2
        + noise("xmnref1", "xmnref2") / g_ibias ** 2 * per_ibias ** 2,
    }

    # OTA with its mirror pole
    gm_pair = (point(bias("xm1s"), "gm") + point(bias("xm2s"), "gm")) / 2
    mirror = point(bias("xm4s"), "gm") / (
        point(bias("xm3s"), "gm") + point(bias("xm3s"), "gds") + point(bias("xm1s"), "gds")
        + s * (point(bias("xm3s"), "cgg") + point(bias("xm4s"), "cgg")))
    gm_ota = gm_pair * (1 + mirror) / 2

    # pass gates, compensation and rails
    r_zero = point.resistor(bias("xrzpass"))
    r_tie = rail_tie(point, tia.stages[0].rail, tia.stages[2].rail)
    y_gate = (point(bias("xm2s"), "gds") + point(bias("xm4s"), "gds")
              + s * (point(bias("xmpass"), "cgg") + point(bias("xmpass3"), "cgg"))
              + 1 / (r_zero + 1 / (s * point(bias("xmcpass"), "cgg"))))
    gm_pass, gm_pass3 = point(bias("xmpass"), "gm"), point(bias("xmpass3"), "gm")
    y_tia = (sum(point(d.path, "gds") for stage in tia.stages[:2] for d in stage.inputs)
             + point(bias("xmpass"), "gds") + s * reservoir(point, tia.stages[0].rail))
    y_tia3 = (sum(point(d.path, "gds") for d in tia.stages[2].inputs)
              + point(bias("xmpass3"), "gds") + s * reservoir(point, tia.stages[2].rail))

    def rails(into_gate, into_tia, into_tia3):
        """vtia and vtia3 for currents injected at the pass gates and the two rails."""
        count = len(s)
        matrix = np.zeros((count, 3, 3), dtype=complex)
        matrix[:, 0, 0] = y_gate
        matrix[:, 0, 1] = -gm_ota * k_replica
        matrix[:, 1, 0] = gm_pass
        matrix[:, 1, 1] = y_tia + 1 / r_tie
        matrix[:, 1, 2] = -1 / r_tie
        matrix[:, 2, 0] = gm_pass3
        matrix[:, 2, 1] = -1 / r_tie
        matrix[:, 2, 2] = y_tia3 + 1 / r_tie
        sources = np.zeros((count, 3), dtype=complex)
        sources[:, 0] = into_gate
        sources[:, 1] = into_tia
        sources[:, 2] = into_tia3
        solution = np.linalg.solve(matrix, sources[..., None])[..., 0]
        return solution[:, 1], solution[:, 2]

    def to_gate(into_gate=0, into_tia=0, into_tia3=0):
        """Stage 1 gate voltage that moves the output as the rails' noise does."""
        tia, tia3 = rails(into_gate, into_tia, into_tia3)
        out1 = first.up * tia / first.output
        out2 = second.up * tia / second.output
        # stage 3's shunt gate follows vtia, so its shunt also sees vtia3 - vtia
        out3 = (third.up * tia3 + third.shunt_gm * (tia3 - tia)) / third.output
        return (-out1 / first.gain + out2 / (first.gain * second.gain)
                - out3 / (first.gain * second.gain * third.gain))

    zero = 1 / (r_zero + 1 / (s * point(bias("xmcpass"), "cgg")))
    terms = {
        "servo pair": noise("xm1s", "xm2s") * np.abs(to_gate((1 + mirror) / 2)) ** 2,
        "servo mirror": noise("xm3s") * np.abs(to_gate(mirror)) ** 2,
        "servo output": noise("xm4s") * np.abs(to_gate(1)) ** 2,
        "servo tail": point.total_noise(servo_tail(point), temp) * np.abs(to_gate((1 - mirror) / 2)) ** 2,
        "servo zero resistor": 4 * BOLTZMANN * (temp + 273.15) * r_zero
        * np.abs(to_gate(zero)) ** 2,
        "pass devices": noise("xmpass") * np.abs(to_gate(into_tia=1)) ** 2
        + noise("xmpass3") * np.abs(to_gate(into_tia3=1)) ** 2,
    }
    for name, density in ota_input.items():
        terms[name] = density * np.abs(to_gate(gm_ota)) ** 2
    return terms


def input_density(tia, point, freq, admittance, temp, ambient):
    """Input-referred density terms (A^2/Hz against freq) and their sum."""
    weight = np.abs(admittance) ** 2
    terms = {name: density * weight for name, density in core_terms(tia, point, temp).items()}
    for name, density in rail_terms(tia, point, freq, temp).items():
        terms[name] = density * weight
    ones = np.ones(len(freq))
    terms["Rf"] = point.drain_noise(tia.rf.path, temp) * ones
    terms["ambient sink"] = point.drain_noise(tia.sink.path, temp) * ones
    terms["swing clamp"] = point.drain_noise(tia.clamp.path, temp) * ones
    terms[SHOT] = 2 * CHARGE * ambient * ones
    total = sum(terms.values())
    return terms, total


def post_amplifier_noise(point, temp):
    """Gate-referred density (V^2/Hz) of the post amplifier's two stages, at its pair."""
    post = "xdut.xcore.xpost"
    names = lambda *parts: [f"{post}.{part}" for part in parts]
    gm_pair = point(f"{post}.xma1", "gm")
    load = sum(point(path, figure) for path in names("xmda1") for figure in ("gm", "gds")) + sum(
        point(path, "gds") for path in names("xmsa1", "xma1", "xmta1"))
    first = point.total_noise(
        names("xma1", "xma2", "xmda1", "xmda2", "xmsa1", "xmsa2", "xmta1", "xmta2"), temp)
    second = point.total_noise(names("xmb1", "xmb2", "xmdb1", "xmdb2", "xmc1", "xmc2", "xmdc1", "xmdc2", "xmsc1", "xmsc2"), temp)
    return first / gm_pair ** 2 + second / (point(f"{post}.xmb1", "gm") * gm_pair / load) ** 2
