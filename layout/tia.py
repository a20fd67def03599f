# TIA core of circuits/tia.spice, drawn with gdstk
import sys
from pathlib import Path

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}

CUT = 0.17            # licon and mcon
SD = 0.29             # source or drain length: licon, 0.06 to the gate and 0.06 to the edge
GAP = 0.34            # between the diffusions of neighbouring units
PAD = (0.22, 0.55)    # gate contact li beyond the diffusion edge, on the head side
HEAD = 0.385          # gate contact centre beyond the diffusion edge
TRACK = 0.15          # half height of a met1 track
NMOS_TOP = 1.75       # top of the NMOS diffusion in a stage
PMOS_BOTTOM = NMOS_TOP + 2.1  # bottom of the PMOS diffusion in a stage
RAIL = PMOS_BOTTOM + 3.495    # n-well tap rail of a stage
IN_Y = NMOS_TOP + HEAD
OUT_Y = NMOS_TOP + 1.125      # 0.44 clear of the input track, to keep Miller charge off pd
VCS_Y = PMOS_BOTTOM - HEAD
FIRST_STRIP = -0.2            # stage 1's vss strip, lowered towards Rf to clear the pd track
FIRST_IN_Y = 0.89             # stage 1 gate contacts and pd track, below its NMOS row
FIRST_NMOS_BOTTOM = FIRST_IN_Y + HEAD
PD_TRACK = 0.115              # half height of the pd track, the least that holds an mcon

STAGE_KINDS = ["dummy", "shunt", "diode", "diode", "shunt", "dummy"]
FIRST_KINDS = ["dummy", "shunt", "diode", "diode", "shunt", "shunt", "diode", "diode", "shunt", "dummy"]


def snap(value):
    return round(value / 0.005) * 0.005


class Frame:
    """Origin and vertical sense of a group, so that stage 2 can be stage 1 mirrored."""

    def __init__(self, cell, x0=0.0, y0=0.0, sense=1):
        self.cell, self.x0, self.y0, self.sense = cell, x0, y0, sense

    def y(self, local):
        return snap(self.y0 + self.sense * local)

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        xa, xb = sorted((snap(self.x0 + x1), snap(self.x0 + x2)))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer_number, datatype=datatype))

    def cut(self, layer, xc, yc, size=CUT):
        self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def label(self, text, layer, x, y):
        layer_number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x0 + x), self.y(y)), layer=layer_number, texttype=texttype))


class Mos:
    """Fingers with vertical gates in one diffusion, a contact column beside each gate.
    The gate contacts sit above the diffusion for head +1 and below it for head -1,
    with edge the diffusion's edge on that side."""

    def __init__(self, frame, x, edge, head, w, l, fingers=1):
        self.frame, self.x, self.edge, self.head, self.w = frame, x, edge, head, w
        pitch = SD + l
        self.length = fingers * pitch + SD
        self.gates = [x + SD + l / 2 + i * pitch for i in range(fingers)]
        self.columns = [(x + i * pitch + 0.06, x + i * pitch + 0.06 + CUT) for i in range(fingers + 1)]
        self.gate_x, self.left, self.right = self.gates[0], self.columns[0], self.columns[-1]
        count = int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1
        span = count * CUT + (count - 1) * 0.17
        self.margin = snap((w - span) / 2 - 0.0025)
        self.cuts = [self.t(-w + self.margin + i * 0.34 + CUT / 2) for i in range(count)]
        f = frame

        # diffusion and gates
        f.box("diff", x, self.t(-w), x + self.length, self.t(0))
        for gate in self.gates:
            f.box("poly", gate - l / 2, self.t(-w - 0.13), gate + l / 2, self.t(0.13))
            f.box("poly", gate - 0.165, self.t(0), gate + 0.165, self.t(PAD[1]))
        for column in self.columns:
            for yc in self.cuts:
                f.cut("licon", sum(column) / 2, yc)
            f.box("li", column[0], self.column_end(-1), column[1], self.column_end(1))

        # gate contacts
        for gate in self.gates:
            f.cut("licon", gate, self.t(HEAD))
            f.box("npc", gate - 0.185, self.t(HEAD - 0.185), gate + 0.185, self.t(HEAD + 0.185))
            f.box("li", gate - 0.165, self.t(PAD[0]), gate + 0.165, self.t(PAD[1]))

    def t(self, offset):
        """Local y of a point offset beyond the head-side diffusion edge."""
        return self.edge + self.head * offset

    def column_end(self, toward):
        """Far (-1) or near (+1) end of a column's li over the diffusion."""
        return self.t(0.08 - self.margin) if toward > 0 else self.t(-self.w + self.margin - 0.08)

    def extend(self, column, y):
        """Run a diffusion column's li on to local y."""
        ends = (self.column_end(-1), self.column_end(1), y)
        self.frame.box("li", column[0], min(ends), column[1], max(ends))

    def gate_to(self, y, gate=None):
        """Run a gate pad's li on to local y."""
        gate = self.gate_x if gate is None else gate
        ends = (self.t(PAD[0]), self.t(PAD[1]), y)
        self.frame.box("li", gate - 0.165, min(ends), gate + 0.165, max(ends))

    def tie(self, rail_y):
        """Dummy: both columns and the gate on the rail at local y."""
        self.extend(self.left, rail_y)
        self.extend(self.left, self.t(PAD[1]))
        self.extend(self.right, rail_y)
        self.frame.box("li", self.left[0], self.t(PAD[0]), self.gate_x, self.t(PAD[1]))

    def bbox(self, grow=0.0):
        ya, yb = sorted((self.t(-self.w), self.t(0)))
        return (self.x - grow, ya - grow, self.x + self.length + grow, yb + grow)


def cover(frame, layer, devices, grow):
    boxes = [device.bbox(grow) for device in devices]
    x1, y1 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x2, y2 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    frame.box(layer, x1, y1, x2, y2)


def strip(frame, x1, x2, yc, kind):
    """Tap row with li and met1 along it; kind 'p' taps the substrate or a p-well."""
    frame.box("tap", x1, yc - 0.225, x2, yc + 0.225)
    frame.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, yc - 0.36, x2 + 0.125, yc + 0.36)
    frame.box("li", x1, yc - 0.165, x2, yc + 0.165)
    frame.box("met1", x1, yc - 0.225, x2, yc + 0.225)
    count = int((x2 - x1 - 0.24 - CUT) / 0.5) + 1
    start = x1 + (x2 - x1 - (count - 1) * 0.5) / 2
    for i in range(count):
        frame.cut("licon", start + i * 0.5, yc)
        frame.cut("mcon", start + i * 0.5, yc)


def contact(frame, xc, yc, pad=False):
    """mcon on li; with pad, its own met1 square."""
    frame.cut("mcon", xc, yc)
    if pad:
        frame.box("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)


def track(frame, x1, x2, yc):
    frame.box("met1", x1, yc - TRACK, x2, yc + TRACK)


def via(frame, xc, yc):
    frame.cut("via", xc, yc, 0.15)


def unit_size(kind):
    return (1.75, 1.0) if kind == "diode" else (3.0, 2.0)


def row_length(kinds):
    return sum(2 * SD + unit_size(kind)[1] for kind in kinds) + GAP * (len(kinds) - 1)


def pmos_row(frame, kinds):
    """PMOS units under the rail, the shunts and diodes on the output track."""
    units, x = [], 0.0
    for kind in kinds:
        w, l = unit_size(kind)
        units.append(Mos(frame, x, PMOS_BOTTOM, -1, w, l))
        x += 2 * SD + l + GAP
    row_right = row_length(kinds)

    for kind, unit in zip(kinds, units):
        if kind == "dummy":
            unit.tie(RAIL)
            continue
        unit.extend(unit.left, RAIL)
        unit.extend(unit.right, OUT_Y - CUT / 2)
        contact(frame, sum(unit.right) / 2, OUT_Y)
        if kind == "shunt":
            contact(frame, unit.gate_x, VCS_Y)
        else:
            unit.gate_to(OUT_Y - CUT / 2)
            contact(frame, unit.gate_x, OUT_Y)
    shunts = [unit for kind, unit in zip(kinds, units) if kind == "shunt"]
    track(frame, shunts[0].gate_x - 0.3, shunts[-1].gate_x + 0.3, VCS_Y)

    strip(frame, 0.0, row_right, RAIL, "n")
    frame.box("psdm", -0.125, PMOS_BOTTOM - 0.125, row_right + 0.125, RAIL - 0.36)
    cover(frame, "lvtn", units, 0.18)
    frame.box("nwell", -0.4, PMOS_BOTTOM - 0.4, row_right + 0.4, RAIL + 0.625)
    return units, row_right


def stage(frame):
    """Stages 2 and 3: NMOS units over the vss strip, PMOS units under the rail."""
    nmos_x = 2.0
    nmos = [Mos(frame, nmos_x + i * (1.58 + GAP), NMOS_TOP, 1, 1.25, 1.0) for i in range(6)]
    pmos, row_right = pmos_row(frame, STAGE_KINDS)

    # input units and their dummies
    for unit in nmos[1:5]:
        unit.extend(unit.left, 0.0)
        unit.extend(unit.right, OUT_Y + CUT / 2)
        contact(frame, sum(unit.right) / 2, OUT_Y)
        contact(frame, unit.gate_x, IN_Y)
    for dummy in (nmos[0], nmos[5]):
        dummy.tie(0.0)

    # tracks, taps and implants
    track(frame, nmos[1].gate_x - 0.3, nmos[4].gate_x + 0.3, IN_Y)
    track(frame, nmos[1].right[0] - 0.2, pmos[4].right[1] + 0.2, OUT_Y)
    nmos_right = nmos[-1].x + nmos[-1].length
    strip(frame, nmos_x, nmos_right, 0.0, "p")
    frame.box("nsdm", nmos_x - 0.125, 0.36, nmos_right + 0.125, NMOS_TOP + 0.125)
    cover(frame, "lvtn", nmos, 0.18)
    return row_right


def first_stage(frame):
    """Stage 1: both copies' input units as fingers of one diffusion, gate contacts
    below towards Rf, under a PMOS row of twice stage 2's units."""
    pmos, row_right = pmos_row(frame, FIRST_KINDS)
    length = 10 * (SD + 1.0) + SD
    row = Mos(frame, snap((row_right - length) / 2), FIRST_NMOS_BOTTOM, -1, 1.25, 1.0, fingers=10)

    # drains between input pairs, sources and the end dummies on vss
    # A drain whose column lands on a diode's gate contact shares that mcon, since two
    # overlapping cuts would make one too long.
    drains = row.columns[2:9:2]
    landed = [sum(unit.right) / 2 for unit, kind in zip(pmos, FIRST_KINDS) if kind != "dummy"]
    landed += [unit.gate_x for unit, kind in zip(pmos, FIRST_KINDS) if kind == "diode"]
    for column in row.columns:
        if column in drains:
            row.extend(column, OUT_Y + CUT / 2)
            if all(abs(sum(column) / 2 - x) > 0.4 for x in landed):
                contact(frame, sum(column) / 2, OUT_Y)
        else:
            row.extend(column, FIRST_STRIP)
    for gate in row.gates[1:-1]:
        contact(frame, gate, FIRST_IN_Y)
    for gate in (row.gates[0], row.gates[-1]):
        row.gate_to(FIRST_STRIP, gate)

    outputs = drains + [unit.right for kind, unit in zip(FIRST_KINDS, pmos) if kind != "dummy"]
    track(frame, min(c[0] for c in outputs) - 0.2, max(c[1] for c in outputs) + 0.2, OUT_Y)
    return row, row_right


def capacitor(frame, x, top, w, l):
    """MOS capacitor with its gate along the row, both diffusion strips tied up to stage 1's
    vss strip and its gate contact at the right end. Returns the contact."""
    bottom = top - l - 2 * SD
    middle = (top + bottom) / 2
    frame.box("diff", x, bottom, x + w, top)
    frame.box("poly", x - 0.13, bottom + SD, x + w + PAD[1], top - SD)

    # diffusion strips
    count = int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1
    margin = snap((w - count * CUT - (count - 1) * 0.17) / 2 - 0.0025)
    for yc in (bottom + SD / 2, top - SD / 2):
        for i in range(count):
            frame.cut("licon", x + margin + CUT / 2 + i * 0.34, yc)
        frame.box("li", x - 0.45, yc - CUT / 2, x + w - margin + 0.08, yc + CUT / 2)
    frame.box("li", x - 0.45, bottom + SD / 2 - CUT / 2, x - 0.2, FIRST_STRIP)
    for xc in (x + w / 2, x + w - 0.5):
        frame.box("li", xc - 0.165, top - SD / 2, xc + 0.165, FIRST_STRIP)

    # gate contact
    head = (x + w + HEAD, middle)
    frame.cut("licon", *head)
    frame.box("npc", head[0] - 0.185, middle - 0.185, head[0] + 0.185, middle + 0.185)
    frame.box("li", x + w + PAD[0], middle - 0.165, x + w + PAD[1], middle + 0.165)
    contact(frame, *head, pad=True)
    via(frame, *head)

    frame.box("nsdm", x - 0.125, bottom - 0.125, x + w + 0.125, FIRST_STRIP - 0.36)
    frame.box("lvtn", x - 0.18, bottom - 0.18, x + w + 0.18, top + 0.18)
    return head


def draw(path):
    library = gdstk.Library("honpixelreceiver", unit=1e-6, precision=5e-9)
    cell = library.new_cell("tia")
    top = Frame(cell)

    # stage 1 across the core; 2 mirrored onto its n-well and 3 sharing 2's strip, both centred on it
    first = Frame(cell, 0, 0, 1)
    row, row_right = first_stage(first)
    stage_width = row_length(STAGE_KINDS)
    stage_x = snap((row_right - stage_width) / 2)
    generator_pitch = 4.8
    shared_strip = 2 * RAIL + generator_pitch
    frames = [first, Frame(cell, stage_x, shared_strip, -1), Frame(cell, stage_x, shared_strip, 1)]
    for frame in frames[1:]:
        stage(frame)
    stage_right = stage_x + stage_width
    row_centre = row_right / 2

    # shunt-gate generator between the vtia rows on the centre line of their six shunts
    # Four of the six are stage 1's, so it sits as close to stage 1's rail as the diffusion
    # spacing allows.
    generator_edge = RAIL + 0.5 + 3.0
    generator = Mos(top, row_centre - 1.29, generator_edge, 1, 3.0, 2.0)
    generator_dummies = [Mos(top, generator.x - GAP - 2.58, generator_edge, 1, 3.0, 2.0),
                         Mos(top, generator.x + generator.length + GAP, generator_edge, 1, 3.0, 2.0)]
    generator.extend(generator.left, RAIL)
    generator.extend(generator.right, generator.t(PAD[1]))
    top.box("li", generator.gate_x, generator.t(PAD[0]), generator.right[1], generator.t(PAD[1]))
    for dummy in generator_dummies:
        dummy.tie(RAIL)
    ics_y = generator_edge - 1.5
    contact(top, sum(generator.right) / 2, ics_y)
    track(top, -0.9, generator.right[1] + 0.06, ics_y)
    top.label("ics", "met1", -0.7, ics_y)
    rail_2 = frames[1].y(RAIL)
    top.box("psdm", generator_dummies[0].x - 0.125, RAIL + 0.36, generator_dummies[1].x + 2.705, rail_2 - 0.36)
    cover(top, "lvtn", [generator] + generator_dummies, 0.18)
    top.box("nwell", stage_x - 0.4, RAIL, stage_right + 0.4, rail_2)

    # rails of stages 1 and 2 joined at stage 2's right
    top.box("met1", stage_right - 0.5, RAIL - 0.225, stage_right + 0.75, rail_2 + 0.225)

    # ambient sink left of stage 1's input fingers, its drain on the pd track
    sink = Mos(top, row.x - GAP - 4.58, FIRST_NMOS_BOTTOM + 0.84, 1, 0.84, 4.0)
    sink.extend(sink.left, FIRST_STRIP)
    sink.extend(sink.right, FIRST_IN_Y - CUT / 2)
    pd_x = sum(sink.right) / 2
    contact(top, pd_x, FIRST_IN_Y)
    contact(top, sink.gate_x, sink.t(HEAD), pad=True)
    top.label("vdc", "met1", sink.gate_x, sink.t(HEAD))
    top.box("nsdm", sink.x - 0.125, FIRST_STRIP + 0.36, row.x + row.length + 0.125, FIRST_NMOS_BOTTOM + 1.25 + 0.125)
    cover(top, "lvtn", [sink, row], 0.18)

    # Rf in its own p-well on deep n-well under stage 1, its source under the pd track's end
    # The deep n-well keeps 4.5 um from the stage n-wells, so it goes below stage 1.
    deep_top = PMOS_BOTTOM - 0.4 - 4.55
    rf_edge = deep_top - 1.03 - 0.76
    rf = Mos(top, pd_x - 0.145, rf_edge, -1, 0.42, 9.0)
    rf_right = rf.x + rf.length
    rf_tap_y = rf_edge - 0.95
    strip(top, rf.x, rf_right, rf_tap_y, "p")
    rf.extend(rf.right, rf_tap_y)
    contact(top, pd_x, rf.cuts[0], pad=True)
    contact(top, rf.gate_x, rf.t(HEAD), pad=True)
    top.label("vfb", "met1", rf.gate_x, rf.t(HEAD))
    top.label("vrf", "met1", rf.x + 1.0, rf_tap_y)
    top.box("nsdm", rf.x - 0.125, rf_tap_y + 0.36, rf_right + 0.125, rf_edge + 0.42 + 0.125)
    cover(top, "lvtn", [rf], 0.18)
    hole = (rf.x - 0.34, rf_tap_y - 0.225 - 0.34, rf_right + 0.34, rf_edge + 0.42 + 0.34)

    # deep n-well and its ring
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    ring = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    top.box("dnwell", *deep)
    top.box("nwell", ring[0], ring[1], hole[0], ring[3])
    top.box("nwell", hole[2], ring[1], ring[2], ring[3])
    top.box("nwell", hole[0], ring[1], hole[2], hole[1])
    top.box("nwell", hole[0], hole[3], hole[2], ring[3])
    ring_tap_y = hole[1] - 0.6
    strip(top, rf.x, rf_right, ring_tap_y, "n")

    # swing clamp in its own well
    # An n-well on another net keeps 4.5 um from the deep n-well, so the clamp's well edge
    # sits exactly that far left of it. The source contact is level with the vrf tap and the
    # drain contact with Rf's source, so each joins on one straight wire.
    clamp_well_right = deep[0] - 4.5
    clamp_bottom = rf_tap_y - 0.235  # gate pad 0.16 um clear of the ring tap's met1
    clamp = Mos(top, clamp_well_right - 0.18 - (2 * SD + 0.4), clamp_bottom, -1, 4.0, 0.4)
    clamp_top = clamp_bottom + 4.0
    clamp_right = clamp.x + clamp.length

    # clamp drain, source and gate
    # The drain's wire is met2 of the least width. On met1 beside the source's wire it would
    # add 0.2 fF of coupling across Rf.
    drain_x, source_x = sum(clamp.right) / 2, sum(clamp.left) / 2
    contact(top, drain_x, rf.cuts[0], pad=True)
    via(top, drain_x, rf.cuts[0])
    top.box("met2", drain_x - 0.13, rf.cuts[0] - 0.16, drain_x + 0.13, rf.cuts[0] + 0.16)
    top.box("met2", drain_x, rf.cuts[0] - 0.07, pd_x, rf.cuts[0] + 0.07)
    contact(top, source_x, rf_tap_y)
    top.box("met1", source_x - 0.145, rf_tap_y - PD_TRACK, rf.x, rf_tap_y + PD_TRACK)
    contact(top, clamp.gate_x, clamp.t(HEAD), pad=True)
    top.label("vclamp", "met1", clamp.gate_x, clamp.t(HEAD))

    # vdd tap, implants and well
    clamp_tap_y = clamp_top + 0.495
    strip(top, clamp.x, clamp_right, clamp_tap_y, "n")
    top.label("vdd", "met1", (clamp.x + clamp_right) / 2, clamp_tap_y)
    top.box("psdm", clamp.x - 0.125, clamp_bottom - 0.125, clamp_right + 0.125, clamp_tap_y - 0.36)
    cover(top, "lvtn", [clamp], 0.18)
    top.box("nwell", clamp.x - 0.18, clamp_bottom - 0.18, clamp_well_right, clamp_tap_y + 0.405)

    # ring tap to stage 1's rail
    strap = (clamp.x - 0.58, clamp.x - 0.18)
    top.box("met1", strap[0], ring_tap_y - 0.225, rf.x, ring_tap_y + 0.225)
    top.box("met1", strap[0], ring_tap_y - 0.225, strap[1], RAIL + 0.225)
    top.box("met1", strap[0], RAIL - 0.225, 0.0, RAIL + 0.225)
    top.label("vtia", "met1", -0.7, RAIL)

    # stage 1 MOS capacitor right of Rf's ring, under the vss strip
    cap_head = capacitor(top, ring[2] + 0.34, FIRST_STRIP - 0.5, 4, 2.0)
    strip(top, sink.x - 0.28, cap_head[0] - HEAD, FIRST_STRIP, "p")

    # pd: stage 1's input gates, the sink's drain, and Rf's source on met2
    top.box("met1", pd_x - 0.2, FIRST_IN_Y - PD_TRACK, row.gates[-2] + 0.2, FIRST_IN_Y + PD_TRACK)
    top.box("met1", pd_x - 0.16, FIRST_IN_Y - 0.16, pd_x + 0.16, FIRST_IN_Y + 0.16)
    via(top, pd_x, FIRST_IN_Y)
    via(top, pd_x, rf.cuts[0])
    top.box("met2", pd_x - 0.13, rf.cuts[0] - 0.16, pd_x + 0.13, FIRST_IN_Y + 0.16)
    top.label("pd", "met1", row.gates[1], FIRST_IN_Y)

    # stage links on met2 at stage 2's right, the capacitor's gate on the o1 column
    columns = {name: stage_right + 1.3 + i * 0.7 for i, name in enumerate(("o1", "o2", "vcs", "vss"))}
    links = {
        "o1": [(frames[0], OUT_Y), (frames[1], IN_Y)],
        "o2": [(frames[1], OUT_Y), (frames[2], IN_Y)],
        "vcs": [(frame, VCS_Y) for frame in frames],
        "vss": [(frames[0], FIRST_STRIP), (frames[1], 0.0)],
    }
    for name, ends in links.items():
        xc = columns[name] + 0.17
        ys = [frame.y(local) for frame, local in ends]
        for (frame, local), y in zip(ends, ys):
            height = 0.225 if name == "vss" else TRACK
            start = frame.x0 + (row_right if frame is first else stage_width) - 5.0
            top.box("met1", start, y - height, xc + 0.17, y + height)
            via(top, xc, y)
        if name == "o1":
            ys.append(cap_head[1])
            left, right = min(xc - 0.17, cap_head[0] - 0.16), max(xc + 0.17, cap_head[0] + 0.16)
            top.box("met2", left, cap_head[1] - 0.16, right, cap_head[1] + 0.16)
        top.box("met2", xc - 0.17, min(ys) - 0.2, xc + 0.17, max(ys) + 0.2)
    top.label("vcs", "met2", columns["vcs"] + 0.17, VCS_Y + 1.0)
    top.label("vss", "met1", 5.0, FIRST_STRIP)
    top.label("vout", "met1", stage_x + stage_width / 2, frames[2].y(OUT_Y))
    top.label("vtia3", "met1", stage_x + stage_width / 2, frames[2].y(RAIL))

    cell.flatten()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tia.py OUT.gds")
    cell = draw(sys.argv[1])
    (x1, y1), (x2, y2) = cell.bounding_box()
    print(f"tia {x2 - x1:.2f} x {y2 - y1:.2f} um")
