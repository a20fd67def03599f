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
    """One finger with a vertical gate. The gate contact sits above the diffusion
    for head +1 and below it for head -1, with edge the diffusion's edge on that side."""

    def __init__(self, frame, x, edge, head, w, l):
        self.frame, self.x, self.edge, self.head, self.w = frame, x, edge, head, w
        self.length = 2 * SD + l
        self.gate_x = x + SD + l / 2
        self.left = (x + 0.06, x + 0.06 + CUT)
        self.right = (x + SD + l + 0.06, x + SD + l + 0.06 + CUT)
        count = int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1
        span = count * CUT + (count - 1) * 0.17
        self.margin = snap((w - span) / 2 - 0.0025)
        self.cuts = [self.t(-w + self.margin + i * 0.34 + CUT / 2) for i in range(count)]
        f = frame

        # diffusion and gate
        f.box("diff", x, self.t(-w), x + self.length, self.t(0))
        f.box("poly", x + SD, self.t(-w - 0.13), x + SD + l, self.t(0.13))
        f.box("poly", self.gate_x - 0.165, self.t(0), self.gate_x + 0.165, self.t(PAD[1]))
        for column in (self.left, self.right):
            for yc in self.cuts:
                f.cut("licon", sum(column) / 2, yc)
            f.box("li", column[0], self.column_end(-1), column[1], self.column_end(1))

        # gate contact
        f.cut("licon", self.gate_x, self.t(HEAD))
        f.box("npc", self.gate_x - 0.185, self.t(HEAD - 0.185), self.gate_x + 0.185, self.t(HEAD + 0.185))
        f.box("li", self.gate_x - 0.165, self.t(PAD[0]), self.gate_x + 0.165, self.t(PAD[1]))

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

    def gate_to(self, y):
        """Run the gate pad's li on to local y."""
        ends = (self.t(PAD[0]), self.t(PAD[1]), y)
        self.frame.box("li", self.gate_x - 0.165, min(ends), self.gate_x + 0.165, max(ends))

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


def stage(frame):
    """One gain stage: NMOS units over the vss strip, PMOS units under the rail."""
    nmos_x = 2.0
    nmos = [Mos(frame, nmos_x + i * (1.58 + GAP), NMOS_TOP, 1, 1.25, 1.0) for i in range(6)]
    widths = [(3.0, 2.0), (3.0, 2.0), (1.75, 1.0), (1.75, 1.0), (3.0, 2.0), (3.0, 2.0)]
    pmos, x = [], 0.0
    for w, l in widths:
        pmos.append(Mos(frame, x, PMOS_BOTTOM, -1, w, l))
        x += 2 * SD + l + GAP
    row_right = x - GAP

    # input units and their dummies
    for unit in nmos[1:5]:
        unit.extend(unit.left, 0.0)
        unit.extend(unit.right, OUT_Y + CUT / 2)
        contact(frame, sum(unit.right) / 2, OUT_Y)
        contact(frame, unit.gate_x, IN_Y)
    for dummy in (nmos[0], nmos[5]):
        dummy.tie(0.0)

    # shunt, diode, diode, shunt
    for unit in pmos[1:5]:
        unit.extend(unit.left, RAIL)
        unit.extend(unit.right, OUT_Y - CUT / 2)
        contact(frame, sum(unit.right) / 2, OUT_Y)
    for shunt in (pmos[1], pmos[4]):
        contact(frame, shunt.gate_x, VCS_Y)
    for diode in (pmos[2], pmos[3]):
        diode.gate_to(OUT_Y - CUT / 2)
        contact(frame, diode.gate_x, OUT_Y)
    for dummy in (pmos[0], pmos[5]):
        dummy.tie(RAIL)

    # tracks
    track(frame, nmos[1].gate_x - 0.3, nmos[4].gate_x + 0.3, IN_Y)
    track(frame, nmos[1].right[0] - 0.2, pmos[4].right[1] + 0.2, OUT_Y)
    track(frame, pmos[1].gate_x - 0.3, pmos[4].gate_x + 0.3, VCS_Y)

    # taps, implants and wells
    nmos_right = nmos[-1].x + nmos[-1].length
    strip(frame, nmos_x, nmos_right, 0.0, "p")
    strip(frame, 0.0, row_right, RAIL, "n")
    frame.box("nsdm", nmos_x - 0.125, 0.36, nmos_right + 0.125, NMOS_TOP + 0.125)
    frame.box("psdm", -0.125, PMOS_BOTTOM - 0.125, row_right + 0.125, RAIL - 0.36)
    cover(frame, "lvtn", nmos, 0.18)
    cover(frame, "lvtn", pmos, 0.18)
    frame.box("nwell", -0.4, PMOS_BOTTOM - 0.4, row_right + 0.4, RAIL + 0.625)
    return nmos, pmos, row_right


def draw(path):
    library = gdstk.Library("honpixelreceiver", unit=1e-6, precision=5e-9)
    cell = library.new_cell("tia")
    top = Frame(cell)

    # stages: 2 mirrored onto 1's n-well, 3 sharing 2's substrate strip
    generator_pitch = 4.8
    shared_strip = 2 * RAIL + generator_pitch
    frames = [Frame(cell, 0, 0, 1), Frame(cell, 0, shared_strip, -1), Frame(cell, 0, shared_strip, 1)]
    rows = [stage(frame) for frame in frames]
    row_right = rows[0][2]
    row_centre = row_right / 2

    # shunt-gate generator between the four vtia shunts, dummies beside it
    generator_edge = RAIL + generator_pitch / 2 + 1.5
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
    track(top, -1.6, generator.right[1] + 0.06, ics_y)
    top.label("ics", "met1", -1.4, ics_y)
    rail_2 = frames[1].y(RAIL)
    top.box("psdm", generator_dummies[0].x - 0.125, RAIL + 0.36, generator_dummies[1].x + 2.705, rail_2 - 0.36)
    cover(top, "lvtn", [generator] + generator_dummies, 0.18)
    top.box("nwell", -0.4, RAIL, row_right + 0.4, rail_2)

    # rails of stages 1 and 2 joined at the right
    top.box("met1", row_right - 0.5, RAIL - 0.225, row_right + 0.75, rail_2 + 0.225)

    # ambient sink, gate contact below towards the strip
    sink = Mos(top, 2.0 - GAP - 4.58, NMOS_TOP - 0.84, -1, 0.84, 4.0)
    sink.extend(sink.left, 0.0)
    sink.extend(sink.right, IN_Y + CUT / 2)
    contact(top, sum(sink.right) / 2, IN_Y)
    top.cut("mcon", sink.gate_x, sink.t(HEAD))
    top.box("met1", sink.gate_x - 0.16, sink.t(HEAD) - 0.145, sink.gate_x + 0.16, sink.t(HEAD) + 0.175)
    top.label("vdc", "met1", sink.gate_x, sink.t(HEAD))
    # The tap stops short of the gate contact, which must keep 0.235 from p+ diffusion.
    strip(top, sink.x - 0.28, sink.gate_x - 0.8, 0.0, "p")
    top.box("met1", sink.x - 0.28, -0.225, 2.0, 0.225)
    top.box("nsdm", sink.x - 0.125, NMOS_TOP - 0.84 - 0.125, 2.0 - 0.125, NMOS_TOP + 0.125)
    cover(top, "lvtn", [sink], 0.18)

    # stage 1 MOS capacitor, its diffusion tied to the vss strip
    nmos_right = rows[0][0][-1].x + rows[0][0][-1].length
    cap = Mos(top, nmos_right + GAP, NMOS_TOP, 1, 0.84, 2.0)
    for column in (cap.left, cap.right):
        cap.extend(column, -CUT / 2)
        contact(top, sum(column) / 2, 0.0)
    cap.gate_to(OUT_Y + CUT / 2)
    contact(top, cap.gate_x, OUT_Y)
    top.box("nsdm", nmos_right + 0.125, NMOS_TOP - 0.84 - 0.125, cap.x + cap.length + 0.125, NMOS_TOP + 0.125)
    cover(top, "lvtn", [cap], 0.18)

    # Rf in its own p-well on deep n-well under stage 1, its source under the pd track
    # The deep n-well keeps 4.5 um from the stage n-wells, so it goes below stage 1.
    pd_x = 4.0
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
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    ring = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    top.box("dnwell", *deep)
    top.box("nwell", ring[0], ring[1], hole[0], ring[3])
    top.box("nwell", hole[2], ring[1], ring[2], ring[3])
    top.box("nwell", hole[0], ring[1], hole[2], hole[1])
    top.box("nwell", hole[0], hole[3], hole[2], ring[3])

    # n-well ring tap on vtia, joined to stage 1's rail at the left
    ring_tap_y = hole[1] - 0.6
    strip(top, rf.x, rf_right, ring_tap_y, "n")
    top.box("met1", -3.9, ring_tap_y - 0.225, rf.x, ring_tap_y + 0.225)
    top.box("met1", -3.9, ring_tap_y - 0.225, -3.5, RAIL + 0.225)
    top.box("met1", -3.9, RAIL - 0.225, 0.0, RAIL + 0.225)
    top.label("vtia", "met1", -2.0, RAIL)

    # pd: stage 1's input gates, the sink's drain, and Rf's source on met2
    track(top, sum(sink.right) / 2 - 0.2, rows[0][0][1].gate_x, IN_Y)
    via(top, pd_x, IN_Y)
    via(top, pd_x, rf.cuts[0])
    top.box("met2", pd_x - 0.13, rf.cuts[0] - 0.16, pd_x + 0.13, IN_Y + 0.16)
    top.label("pd", "met1", 3.0, IN_Y)

    # stage links on met2 at the right
    columns = {name: row_right + 1.3 + i * 0.7 for i, name in enumerate(("o1", "o2", "vcs", "vss"))}
    links = {
        "o1": [(frames[0], OUT_Y), (frames[1], IN_Y)],
        "o2": [(frames[1], OUT_Y), (frames[2], IN_Y)],
        "vcs": [(frame, VCS_Y) for frame in frames],
        "vss": [(frames[0], 0.0), (frames[1], 0.0)],
    }
    for name, ends in links.items():
        xc = columns[name] + 0.17
        ys = [frame.y(local) for frame, local in ends]
        for y in ys:
            height = 0.225 if name == "vss" else TRACK
            top.box("met1", row_right - 5.0, y - height, xc + 0.17, y + height)
            via(top, xc, y)
        top.box("met2", xc - 0.17, min(ys) - 0.2, xc + 0.17, max(ys) + 0.2)
    top.label("vcs", "met2", columns["vcs"] + 0.17, VCS_Y + 1.0)
    top.label("vss", "met1", 5.0, 0.0)
    top.label("vout", "met1", row_centre, frames[2].y(OUT_Y))
    top.label("vtia3", "met1", row_centre, frames[2].y(RAIL))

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
