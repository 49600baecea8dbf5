import argparse
import os
import sys

import klayout.db as db

# The IHP PCell library imports pya, which klayout.db stands in for outside the editor.
sys.modules["pya"] = db
KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# LAYERS
# IHP GDS layer and datatype pairs
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID = 0.005
TEXT_PURPOSE = 25  # label text, read by LVS as a net name

CDS_BLOCK_Y = 48.0  # lower edge of the capacitor and switch block, um

# PCELLS AND SHAPES
_library = None


def pcell_maker(layout):
    """make_pcell(name, **params) for SG13_dev variants in layout, with string values (w="2u")."""
    global _library
    if _library is None:
        _library = sg13g2_pycell_lib.PyCellLib()
        _library.register("SG13_dev")
    variants = {}

    def make_pcell(name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in variants:
            declaration = _library.layout().pcell_declaration(name)
            known = [p.name for p in declaration.get_parameters()]
            unknown = set(params) - set(known)
            if unknown:
                raise ValueError(f"{name} has no parameter {sorted(unknown)}")
            values = [params.get(p.name, p.default) for p in declaration.get_parameters()]
            variants[key] = layout.cell(layout.add_pcell_variant(_library, declaration.id(), values))
        return variants[key]

    return make_pcell


def layer(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def label(cell, name, text, x, y):
    cell.shapes(layer(cell, name, TEXT_PURPOSE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, child, x, y):
    trans = db.DTrans(db.DVector(snap(x), snap(y)))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return child.dbbox().transformed(trans)


def shapes_of(child, name):
    """Boxes of one layer in a PCell's own coordinates, left to right."""
    index = layer(child, name)
    boxes = [item.shape().dbbox().transformed(item.dtrans()) for item in child.begin_shapes_rec(index)]
    return sorted({(b.left, b.bottom, b.right, b.top): b for b in boxes if b.area() > 0}.values(),
                  key=lambda b: (b.left, b.bottom))


def via(cell, make_pcell, bottom, top, x, y, columns=1, rows=1, pads=()):
    """Via stack centred on (x, y). Metals in pads get a square that meets their minimum area."""
    if METALS.index(bottom) > METALS.index(top):
        bottom, top = top, bottom
    if bottom != top:
        stack = make_pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                           vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
        place(cell, stack, x, y)
    x, y = snap(x), snap(y)
    for name in pads:
        half = 0.2 + 0.15 * (max(columns, rows) - 1)
        rect(cell, name, x - half, y - half, x + half, y + half)


# MOS ROWS
SEGMENT_GAP = 0.5  # active to active between unshared segments
TRACK_PITCH = 0.6
TRACK_HALF = 0.14  # Metal2 track half width
RAIL_HALF = 0.5  # Metal3 supply spine half width


class Row:
    """One row of single-finger PCells, abutted where neighbours share a diffusion net."""

    def __init__(self, top, make_pcell, kind, x0, y0, segments):
        self.top, self.make_pcell, self.kind, self.x0, self.y0 = top, make_pcell, kind, x0, y0
        self.diffusions, self.gates = [], []
        x = x0
        for width, length, fingers in segments:
            cell = make_pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
            left, right = shapes_of(cell, "Metal1")[:2]
            poly = shapes_of(cell, "GatPoly")[0]
            pitch = right.left - left.left
            for index, (source, gate, drain) in enumerate(fingers):
                place(top, cell, x, y0)
                if index == 0:
                    self.diffusions.append((x + left.center().x, source))
                elif self.diffusions[-1][1] != source:
                    raise ValueError(f"finger {index} of a segment does not share {source}")
                self.gates.append((x + poly.left, x + poly.right, gate, y0 + width))
                self.diffusions.append((x + right.center().x, drain))
                x += pitch
            x += 0.3 + SEGMENT_GAP
        self.x1 = x - SEGMENT_GAP
        self.y_active = y0 + max(gate[3] - y0 for gate in self.gates)
        self.tracks = []  # (net, y, x left, x right) on Metal2

    def add_track(self, net, y, xs):  # Metal2, from the net's first to its last via
        self.tracks.append((net, y, min(xs) - 0.3, max(xs) + 0.3))

    def route_gates(self, order):
        """A poly bar over each run of same-net gates, tied up to that net's track."""
        top, bar = self.top, self.y_active
        groups = []
        for gate in self.gates:
            if groups and groups[-1][-1][2] == gate[2]:
                groups[-1].append(gate)
            else:
                groups.append([gate])
        stubs = {net: [] for net in order if net}
        for group in groups:
            net = group[0][2]
            centres = [(g[0] + g[1]) / 2 for g in group]
            rect(top, "GatPoly", min(centres[0] - 0.15, group[0][0]), bar + 0.10,
                 max(centres[-1] + 0.15, group[-1][1]), bar + 0.50)
            for (left, right, _, gate_top), centre in zip(group, centres):
                if gate_top + 0.18 < bar + 0.10:
                    rect(top, "GatPoly", left, gate_top, right, bar + 0.12)
                rect(top, "Cont", centre - 0.08, bar + 0.27, centre + 0.08, bar + 0.43)
            rect(top, "Metal1", centres[0] - 0.175, bar + 0.22, centres[-1] + 0.175, bar + 0.48)
            stubs[net].append(snap((centres[0] + centres[-1]) / 2))
        for level, net in enumerate(order):
            if not net:
                continue
            y = bar + 0.95 + TRACK_PITCH * level
            for x in stubs[net]:
                rect(top, "Metal1", x - 0.13, bar + 0.3, x + 0.13, y)
                via(top, self.make_pcell, "Metal1", "Metal2", x, y)
            self.add_track(net, y, stubs[net])
        self.y_top = bar + 0.95 + TRACK_PITCH * (len(order) - 1) + TRACK_HALF

    def route_diffusions(self, order, rail):
        """Strips down to their nets' tracks, and the rail's strips on to a tap below the tracks."""
        top = self.top
        levels = {net: self.y0 - 0.55 - TRACK_PITCH * level for level, net in enumerate(order) if net}
        tap_y = self.y0 - 0.55 - TRACK_PITCH * (len(order) - 1) - 1.4
        for net in levels:
            xs = [x for x, name in self.diffusions if name == net]
            for x in xs:
                rect(top, "Metal1", x - 0.08, levels[net] - 0.1, x + 0.08, self.y0 + 0.1)
                via(top, self.make_pcell, "Metal1", "Metal2", x, levels[net])
            self.add_track(net, levels[net], xs)
        for x, name in self.diffusions:
            if name == rail:
                rect(top, "Metal1", x - 0.08, tap_y + 0.5, x + 0.08, self.y0 + 0.1)
            elif name not in levels:
                raise ValueError(f"diffusion net {name} has no track")

        # substrate or well tie along the row
        width = round(self.x1 - self.x0, 2)
        tap = self.make_pcell("ptap1" if self.kind == "nmos" else "ntap1", w=f"{width:g}u", l="1u")
        place(top, tap, self.x0, tap_y)
        self.rail, self.rail_bar = rail, (tap_y + 0.03, tap_y + 0.97)
        if self.kind == "pmos":
            rect(top, "pSD", self.x0 - 0.18, self.y0 - 0.3, self.x1 + 0.18, self.y_active + 0.3)
            rect(top, "NWell", self.x0 - 0.6, tap_y - 0.3, self.x1 + 0.6, self.y_active + 0.31)


# SPINES
def connect_spines(top, make_pcell, rows, spines, tracks=()):
    """Metal3 spine per net, joined to its Metal2 tracks and, for a supply, to the rows' tap bars."""
    reach = {}
    for net, y, x_left, x_right in [t for row in rows for t in row.tracks] + list(tracks):
        if net not in spines:
            rect(top, "Metal2", x_left, y - TRACK_HALF, x_right, y + TRACK_HALF)
            continue
        x = spines[net]
        rect(top, "Metal2", min(x - 0.15, x_left), y - TRACK_HALF, max(x + 0.15, x_right), y + TRACK_HALF)
        via(top, make_pcell, "Metal2", "Metal3", x, y)
        reach.setdefault(net, []).append(y)
    for row in rows:
        x = spines[row.rail]
        y_low, y_high = row.rail_bar
        rect(top, "Metal1", min(x - 0.5, row.x0 + 0.5), y_low, max(x + 0.5, row.x1 - 0.5), y_high)
        via(top, make_pcell, "Metal1", "Metal3", x, (y_low + y_high) / 2, 2, 2, pads=("Metal2",))
        reach.setdefault(row.rail, []).append((y_low + y_high) / 2)
    for net, ys in reach.items():
        half = RAIL_HALF if net in ("vdd", "vss") else 0.15
        rect(top, "Metal3", spines[net] - half, min(ys) - 0.4, spines[net] + half, max(ys) + 0.4)
    return reach


# OTA AND TRACKING BIAS
def fingers(count, source, gate, drain):
    """Fingers of one device, starting and ending on its source."""
    return [(source, gate, drain) if index % 2 == 0 else (drain, gate, source) for index in range(count)]


def row_y0(below, previous_top, gap=1.2):
    return snap(previous_top + gap + 0.55 + TRACK_PITCH * (len(below) - 1) + 1.7)


def draw_ota(top, make_pcell, x0):
    """The OTA and trackbias rows, bottom to top."""
    n_dummy, p_dummy = ("vss", "vss", "vss"), ("vdd", "vdd", "vdd")

    # vbp current sources: tail, second stage load, sink bias, replica source
    below = ["tail", "ota_out", "nb", "vg12"]
    sources = Row(top, make_pcell, "pmos", x0, row_y0(below, 0.0), [
        (2, 2, [p_dummy] + fingers(24, "vdd", "vbp", "tail") + fingers(8, "vdd", "vbp", "ota_out")
         + fingers(4, "vdd", "vbp", "nb") + [("vdd", "vbp", "vg12")]),
        (2, 2, [p_dummy]),
    ])
    sources.route_gates(["vdd", "vbp"])
    sources.route_diffusions(below, "vdd")

    # mirror A B B A, clamps, M12 with its replica M11, second stage with its replica M10
    # The empty track level keeps vg12 off n1.
    below = ["n2", "vg12", None, "n1", "ns", "nz", "nb", "ota_out"]
    main = Row(top, make_pcell, "nmos", x0, row_y0(below, sources.y_top), [
        (0.52, 2, [n_dummy, ("vss", "n2", "n2")]),
        (0.52, 2, [("n1", "n2", "vss"), ("vss", "n2", "n1")]),
        (0.52, 2, [("n2", "n2", "vss"), n_dummy]),
        (0.5, 0.5, [("n2", "pd", "vss"), ("vss", "pd", "n1")]),
        (0.5, 0.5, [("nb", "pd", "vss"), ("vss", "pd", "vg12")]),
        (0.4, 2, [n_dummy]),
        (0.4, 2, fingers(6, "n1", "vg12", "nz")),
        (0.4, 2, [("vg12", "vg12", "ns")]),
        (0.4, 2, [n_dummy]),
        (1.05, 2, [n_dummy]),
        (1.05, 2, [("ns", "ns", "vss")] + fingers(8, "vss", "n1", "ota_out") + [n_dummy]),
    ])
    main.route_gates(["vss", "n2", "ns", "n1", "vg12", "pd"])
    main.route_diffusions(below, "vss")

    # bleed sinks, A B A C B A B by finger pair
    below = ["f2", "nb", "f1"]
    sinks = Row(top, make_pcell, "nmos", x0, row_y0(below, main.y_top), [
        (0.39, 4, [n_dummy] + fingers(2, "vss", "nb", "f2") + fingers(2, "vss", "nb", "f1")
         + fingers(2, "vss", "nb", "f2")),
        (0.425, 4, fingers(2, "vss", "nb", "nb")),
        (0.39, 4, fingers(2, "vss", "nb", "f1") + fingers(2, "vss", "nb", "f2")
         + fingers(2, "vss", "nb", "f1") + [n_dummy]),
    ])
    sinks.route_gates(["vss", "nb"])
    sinks.route_diffusions(below, "vss")

    # input pair A B B A on shared drains, then the cascodes
    below = ["tail", "f2", "n2", None, "f1", "n1"]
    a, b = fingers(2, "tail", "x", "f2"), fingers(2, "tail", "vcm", "f1")
    pair = Row(top, make_pcell, "pmos", x0, row_y0(below, sinks.y_top), [
        (2.265, 0.26, [p_dummy]),
        (2.265, 0.26, a + b + b + a),
        (2.265, 0.26, [p_dummy]),
        (0.91, 0.5, [p_dummy]),
        (0.91, 0.5, [("f2", "vss", "n2")]),
        (0.91, 0.5, [("f1", "vss", "n1")]),
        (0.91, 0.5, [p_dummy]),
    ])
    pair.route_gates(["vss", "vdd", "vcm", "x"])
    pair.route_diffusions(below, "vdd")
    return [sources, main, sinks, pair]


# SPINE POSITIONS
ROWS_X = 1.0
SPINE_PITCH = 0.8
CRITICAL = ["f1", "f2", "n1", "n2", "nz", "tail"]  # placed first, closest to their devices


def place_spines(tracks, obstacles, x_right):
    """Each net's spine where its tracks need the least extension, clear of the other spines and of
    the block's verticals. The supplies stand right of the rows."""
    spans = {}
    for net, y, x_left, x_right_end in tracks:
        spans.setdefault(net, []).append((x_left, x_right_end, y))
    spines = {"vdd": snap(x_right + 1.5), "vss": snap(x_right + 3.5)}
    taken = [(spines[net], -1e9, 1e9, 1.2) for net in spines] + [(x, y1, y2, 0.6) for x, y1, y2 in obstacles]
    order = [net for net in CRITICAL if net in spans] + sorted(net for net in spans if net not in CRITICAL)
    for net in order:
        if net in spines or len(spans[net]) < 2:
            continue
        lefts, rights, ys = zip(*spans[net])
        low, high = min(ys) - 0.5, max(ys) + 0.5
        wanted = (max(lefts) + min(rights)) / 2
        for step in range(200):
            x = snap(wanted + SPINE_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
            if all(abs(x - other) >= gap or high < y1 or low > y2 for other, y1, y2, gap in taken):
                break
        else:
            raise ValueError(f"no room for the {net} spine")
        spines[net] = x
        taken.append((x, low, high, SPINE_PITCH))
    return spines


# CAPACITOR AND SWITCH BLOCK
# Offsets in um from the block's lower-left corner.
UNIT_SIDE = 19.97
UNIT_PITCH = 22.0  # keeps Metal5 plates 0.83 um apart (MIM.b, M5.f)
UNIT_KINDS = ["dummy", "col", "f", "col", "dummy"]  # D A B A D
CC_SIDE = 31.6
CAP_X = 6.6  # MIM of the first unit
CAP_Y = 26.0
CC_X = CAP_X + 4 * UNIT_PITCH + UNIT_SIDE + 2.0

STUB_Y = 23.3  # via stacks under the bottom plates
COL_Y = 23.5
F_Y = 21.0
X_BAR_Y = 49.2
X_LANE = 2.0  # centre of the x lane down the left side

SWITCH_X = 5.0
SWITCH_PITCH = 4.5
NMOS_Y = 8.0
PMOS_Y = 13.0
VSS_RAIL_Y = 5.85
VDD_RAIL_Y = 19.05
VSS_BUS_Y = 3.7
OUT_JOIN_Y = 2.0

# Inverter devices sit this far right of the pass devices in every switch.
INVERTER_DX = 1.3

TM1_WIDTH = 2.0
M5_WIDTH = 2.0

SWITCHES = [  # name, cell, a, b, en
    ("S_park", "tgate_x", "x", "vcm", "park"),
    ("S_az", "tgate", "x", "out", "az_early"),
    ("S_fb", "tgate", "f", "out", "amp"),
    ("S_ref", "tgate", "f", "vref", "az"),
]
PASS_WIDTH = {"tgate": (3.0, 4.0), "tgate_x": (3.0, 0.5)}  # NMOS, PMOS, um


def draw_switch(top, make_pcell, x0, y0, x, kind):
    """One transmission gate with its enable inverter at x in the block. Returns the via spots of a, b and en."""
    wn, wp = PASS_WIDTH[kind]

    def put(cell, px, py):
        place(top, cell, x0 + px, y0 + py)

    def box(name, x1, y1, x2, y2):
        rect(top, name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    xi = x + INVERTER_DX
    put(make_pcell("nmos", w=f"{wn}u", l="0.13u", ng="1"), x, NMOS_Y)
    put(make_pcell("pmos", w=f"{wp}u", l="0.13u", ng="1"), x, PMOS_Y)
    put(make_pcell("nmos", w="0.5u", l="0.26u", ng="1"), xi, NMOS_Y)
    put(make_pcell("pmos", w="1u", l="0.26u", ng="1"), xi, PMOS_Y)
    put(make_pcell("ptap1", w="0.78u", l="0.78u"), xi, VSS_RAIL_Y - 0.39)
    put(make_pcell("ntap1", w="1u", l="1u"), xi + 0.3, VDD_RAIL_Y - 0.5)

    # one pSD over both PMOS, since their own are too close (pSD.b)
    box("pSD", x - 0.18, PMOS_Y - 0.3, xi + 0.94 + 0.18, PMOS_Y + max(wp, 1.0) + 0.3)

    # gate contacts
    pass_gate = x + 0.405
    inverter_gate = xi + 0.47
    bottom_pad = NMOS_Y - 0.5
    top_pad = PMOS_Y + wp + 0.5
    for centre, y, reach, length in ((pass_gate, bottom_pad, NMOS_Y - 0.1, 0.13),
                                     (inverter_gate, bottom_pad, NMOS_Y - 0.1, 0.26),
                                     (pass_gate, top_pad, PMOS_Y + wp + 0.1, 0.13)):
        box("GatPoly", centre - length / 2, y, centre + length / 2, reach)
        box("GatPoly", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
        box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    box("GatPoly", xi + 0.34, NMOS_Y + 0.5, xi + 0.6, PMOS_Y)

    # en to both gates, enb from the inverter drains to the PMOS gate
    box("Metal1", pass_gate - 0.15, bottom_pad - 0.15, inverter_gate + 0.15, bottom_pad + 0.15)
    box("Metal1", xi + 0.07, NMOS_Y, xi + 0.23, top_pad + 0.15)
    box("Metal1", pass_gate - 0.15, top_pad - 0.15, xi + 0.23, top_pad + 0.15)

    # a and b join the NMOS and PMOS diffusions
    box("Metal1", x + 0.07, NMOS_Y, x + 0.23, PMOS_Y + wp)
    box("Metal1", x + 0.58, NMOS_Y, x + 0.74, PMOS_Y + wp)

    # supplies
    box("Metal1", xi + 0.71, NMOS_Y - 0.15, xi + 1.31, NMOS_Y + 0.05)
    box("Metal1", xi + 1.15, VSS_RAIL_Y, xi + 1.31, NMOS_Y + 0.05)
    box("Metal1", xi + 0.71, PMOS_Y + 1.0, xi + 0.87, VDD_RAIL_Y)

    return {
        "a": (x + 0.15, PMOS_Y + wp - 0.25),
        "b": (x + 0.66, NMOS_Y + 0.15),
        "en": (x + 1.2, bottom_pad),
    }


def draw_cap(top, make_pcell, x, y, side):
    return place(top, make_pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)


def draw_cds_block(layout, top, make_pcell, x0, y0):
    pins = {}

    def pin(net, name, x1, x2, height=1.0):
        box = db.DBox(x0 + min(x1, x2), y0, x0 + max(x1, x2), y0 + height)
        pins.setdefault(net, []).append((name, box))

    def box(name, x1, y1, x2, y2):
        return rect(top, name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def stack(bottom, upper, x, y, columns=1, rows=1):
        via(top, make_pcell, bottom, upper, x0 + x, y0 + y, columns, rows)
        # The stack's own pads on the metals in between are below the minimum area (Mn.d).
        for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            if name != "Metal5":
                box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def vertical(name, x, y1, y2, width):
        box(name, x - width / 2, y1, x + width / 2, y2)

    def horizontal(name, y, x1, x2, width):
        box(name, x1, y - width / 2, x2, y + width / 2)

    # SWITCH ROW
    spots = {}
    for index, (name, kind, a, b, en) in enumerate(SWITCHES):
        x = SWITCH_X + index * SWITCH_PITCH
        spots[name] = draw_switch(top, make_pcell, x0, y0, x, kind)
    last = SWITCH_X + (len(SWITCHES) - 1) * SWITCH_PITCH
    box("NWell", SWITCH_X - 0.5, PMOS_Y - 0.4, last + INVERTER_DX + 2.0, VDD_RAIL_Y + 0.95)
    horizontal("Metal1", VSS_RAIL_Y, SWITCH_X - 1.0, last + INVERTER_DX + 1.31, 0.5)
    horizontal("Metal1", VDD_RAIL_Y, SWITCH_X - 0.5, last + 5.3, 0.6)

    # b and en straight down to the lower edge
    for name, kind, a, b, en in SWITCHES:
        for terminal, net in (("b", b), ("en", en)):
            px, py = spots[name][terminal]
            stack("Metal1", "Metal2", px, py)
            low = OUT_JOIN_Y - 0.15 if (name, terminal) == ("S_az", "b") else 0.0
            vertical("Metal2", px, low, py, 0.29)
            if low == 0.0:
                pin(net, "Metal2", px - 0.145, px + 0.145)

    # out: S_az joins S_fb on Metal3
    az_b, fb_b = spots["S_az"]["b"][0], spots["S_fb"]["b"][0]
    stack("Metal2", "Metal3", az_b, OUT_JOIN_Y)
    stack("Metal2", "Metal3", fb_b, OUT_JOIN_Y)
    horizontal("Metal3", OUT_JOIN_Y, az_b - 0.145, fb_b + 0.145, 0.3)

    # SUPPLIES
    vss_pin = SWITCH_X - 0.8
    horizontal("Metal1", VSS_BUS_Y, vss_pin - 0.25, CAP_X + 4 * UNIT_PITCH + UNIT_SIDE - 1.15, 0.6)
    vertical("Metal1", vss_pin, VSS_BUS_Y, VSS_RAIL_Y, 0.5)
    stack("Metal1", "Metal2", vss_pin, VSS_BUS_Y)
    vertical("Metal2", vss_pin, 0.0, VSS_BUS_Y, 0.29)
    pin("vss", "Metal2", vss_pin - 0.145, vss_pin + 0.145)

    vdd_pin = last + 5.0
    stack("Metal1", "Metal2", vdd_pin, VDD_RAIL_Y)
    vertical("Metal2", vdd_pin, 0.0, VDD_RAIL_Y, 0.29)
    pin("vdd", "Metal2", vdd_pin - 0.145, vdd_pin + 0.145)

    # CAPACITOR ROW
    centres = []
    for index, kind in enumerate(UNIT_KINDS):
        x = CAP_X + index * UNIT_PITCH
        draw_cap(top, make_pcell, x0 + x, y0 + CAP_Y, UNIT_SIDE)
        centres.append(x + UNIT_SIDE / 2)

    # x: every active top plate up to one TopMetal1 bar, then down the left side
    # x stays more than 2 um from out, ota_out and f everywhere but inside S_az, so no shield line
    # is needed in the block. Keep it so when moving the switches or the f route.
    active = [c for c, kind in zip(centres, UNIT_KINDS) if kind != "dummy"]
    for centre in active:
        vertical("TopMetal1", centre, CAP_Y + UNIT_SIDE - 1.0, X_BAR_Y, TM1_WIDTH)
    horizontal("TopMetal1", X_BAR_Y, X_LANE - TM1_WIDTH / 2, active[-1] + TM1_WIDTH / 2, TM1_WIDTH)
    vertical("TopMetal1", X_LANE, 0.0, X_BAR_Y + TM1_WIDTH / 2, TM1_WIDTH)
    pin("x", "TopMetal1", X_LANE - TM1_WIDTH / 2, X_LANE + TM1_WIDTH / 2)

    # x down to S_park and S_az on TopMetal1
    x_spots = [spots[name]["a"] for name, _, a, _, _ in SWITCHES if a == "x"]
    bar_top = max(py for _, py in x_spots) + 0.82
    for px, py in x_spots:
        stack("Metal1", "TopMetal1", px, py)
        box("TopMetal1", px - 0.82, py - 0.82, px + 0.82, bar_top)
    # the first pad joins the lane over its whole height to avoid a notch (TM1.b)
    first_x, first_y = x_spots[0]
    box("TopMetal1", X_LANE, first_y - 0.82, first_x, bar_top)
    box("TopMetal1", X_LANE, bar_top - 1.64, max(px for px, _ in x_spots) + 0.82, bar_top)

    # dummies: top plate to bottom plate through TopVia1, then vss
    dummy_stubs = [CAP_X + 1.4, CAP_X + 4 * UNIT_PITCH + UNIT_SIDE - 1.4]
    for stub in dummy_stubs:
        vertical("Metal5", stub, STUB_Y - 0.9, CAP_Y, M5_WIDTH)
        vertical("TopMetal1", stub, STUB_Y - 0.82, CAP_Y + 1.0, TM1_WIDTH)
    left, right = dummy_stubs
    stack("Metal2", "TopMetal1", left, STUB_Y)
    vertical("Metal2", left, VSS_RAIL_Y, STUB_Y, 0.29)
    stack("Metal1", "Metal2", left, VSS_RAIL_Y)
    stack("Metal1", "TopMetal1", right, STUB_Y)
    vertical("Metal1", right, VSS_BUS_Y, STUB_Y, 0.5)

    # col: the two A units on Metal4
    col_units = [c for c, kind in zip(centres, UNIT_KINDS) if kind == "col"]
    col_drop = col_units[-1] + 6.0
    for centre in col_units:
        vertical("Metal5", centre, COL_Y - 0.6, CAP_Y, M5_WIDTH)
        stack("Metal4", "Metal5", centre, COL_Y, columns=3, rows=2)
    horizontal("Metal4", COL_Y, col_units[0] - 0.6, col_drop + 0.3, 0.6)
    vertical("Metal4", col_drop, 0.0, COL_Y + 0.3, 0.6)
    pin("col", "Metal4", col_drop - 0.3, col_drop + 0.3)

    # f: the B unit down to S_fb and S_ref on Metal3, and to the lower edge
    f_unit = centres[UNIT_KINDS.index("f")]
    vertical("Metal5", f_unit, F_Y - 0.6, CAP_Y, M5_WIDTH)
    stack("Metal3", "Metal5", f_unit, F_Y, columns=3, rows=2)
    f_spots = [spots[name]["a"] for name, _, a, _, _ in SWITCHES if a == "f"]
    f_drop = last + 4.0
    horizontal("Metal3", F_Y, f_spots[0][0] - 0.25, f_unit + 0.6, 0.5)
    for px, py in f_spots:
        stack("Metal1", "Metal3", px, py)
        vertical("Metal3", px, py - 0.1, F_Y, 0.3)
    vertical("Metal3", f_drop, 0.0, F_Y, 0.3)
    pin("f", "Metal3", f_drop - 0.15, f_drop + 0.15)

    # CC
    draw_cap(top, make_pcell, x0 + CC_X, y0 + CAP_Y, CC_SIDE)
    nz_drop = CC_X + 4.0
    ota_out_drop = CC_X + CC_SIDE - 4.0
    vertical("TopMetal1", nz_drop, 0.0, CAP_Y + 2.0, TM1_WIDTH)
    pin("nz", "TopMetal1", nz_drop - TM1_WIDTH / 2, nz_drop + TM1_WIDTH / 2)
    vertical("Metal5", ota_out_drop, 0.0, CAP_Y, M5_WIDTH)
    pin("ota_out", "Metal5", ota_out_drop - M5_WIDTH / 2, ota_out_drop + M5_WIDTH / 2)

    return pins


# BLOCK JOINS
PORTS = ["col", "x", "out", "ota_out", "vcm", "vref", "vbp", "pd", "park", "az_early", "az", "amp", "vdd", "vss"]
JOINED = ["vss", "vdd", "nz", "ota_out"]  # reach the block over the channel above the input pair
LABELLED = ["col", "vref", "out", "f", "az_early", "az", "amp", "park"]


def riser(top, make_pcell, point, y, metal="Metal3"):
    """From a Metal2 track at y straight up to one of the block's connection points."""
    name, box = point
    x, y_end = snap(box.center().x), snap(box.center().y)
    via(top, make_pcell, "Metal2", metal, x, y)
    rect(top, metal, x - 0.15, y, x + 0.15, y_end)
    low, high = sorted((METALS.index(metal), METALS.index(name)))
    via(top, make_pcell, metal, name, x, y_end, pads=METALS[low + 1:high])
    return x


def plan_channel(points, tracks, y_channel):
    """Tracks of the channel above the input pair, and the block's verticals as obstacles."""
    missing = [net for net in JOINED + ["x", "vcm"] + LABELLED if not points.get(net)]
    if missing:
        raise ValueError(f"the block gives no connection point for {missing}")
    channel, obstacles = [], []
    for level, net in enumerate(JOINED + ["out"]):
        y = snap(y_channel + TRACK_PITCH * level)
        xs = [snap(box.center().x) for _, box in points[net]]
        channel.append((net, y, min(xs) - 0.15, max(xs) + 0.15))
        obstacles += [(x, y, CDS_BLOCK_Y) for x in xs]
    if channel[-1][1] + 1.0 > CDS_BLOCK_Y:
        raise ValueError(f"CDS_BLOCK_Y must be at least {channel[-1][1] + 1.0:.2f} um")
    for net in ["x", "vcm"]:
        obstacles += [(snap(box.center().x), tracks[net][0], CDS_BLOCK_Y) for _, box in points[net]]
    return channel, obstacles


def join_block(top, make_pcell, points, tracks, channel, spines, x_edge):
    """Risers from the channel, x and vcm, and the pins on the block."""
    for net, y, _, _ in channel:
        for point in points[net]:
            riser(top, make_pcell, point, y)

    # x and vcm drop straight onto their gate tracks, which are the topmost of the pair row. Each
    # stays on Metal2 where no channel track crosses its way up.
    clear = min([x_left for _, _, x_left, _ in channel] + [spines[net] for net in JOINED]) - 0.5
    for net in ["x", "vcm"]:
        y, x_left, x_right = tracks[net]
        xs = []
        for point in points[net]:
            metal = "Metal2" if point[1].right < clear else "Metal3"
            xs.append(riser(top, make_pcell, point, y, metal))
        rect(top, "Metal2", min(xs + [x_left]) - 0.15, y - TRACK_HALF, max(xs + [x_right]) + 0.15, y + TRACK_HALF)

    # ota_out and out leave side by side on the right edge, so the level above joins them with a
    # strap of 0.6 um
    x_edge = snap(max(x_edge, top.dbbox().right + 1.0))
    for net, y, x_left, _ in channel[-2:]:
        rect(top, "Metal2", min(x_left, spines.get(net, x_left)), y - TRACK_HALF, x_edge, y + TRACK_HALF)
        label(top, "Metal2", net, x_edge - 0.3, y)

    for net in LABELLED:
        if net != "out":
            name, box = points[net][0]
            label(top, name, net, box.center().x, box.center().y)
    return channel[:-1]


# CORE ASSEMBLY
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build/layout/core.gds"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    make_pcell = pcell_maker(layout)

    rows = draw_ota(top, make_pcell, ROWS_X)
    tracks = {net: (y, x_left, x_right) for row in rows for net, y, x_left, x_right in row.tracks}
    x_right = max(row.x1 for row in rows) + 2.0
    points = draw_cds_block(layout, top, make_pcell, 0.0, CDS_BLOCK_Y)
    channel, obstacles = plan_channel(points, tracks, rows[-1].y_top + 1.0)
    spines = place_spines([t for row in rows for t in row.tracks] + channel[:-1], obstacles, x_right)
    channel = join_block(top, make_pcell, points, tracks, channel, spines, spines["vss"] + 2.0)
    reach = connect_spines(top, make_pcell, rows, spines, channel)

    # pins and inner nets
    # Inner nets of the OTA are labelled by their schematic path (xota/n1), which is what a bench's
    # v(xcore.xota.n1) reaches on an extraction that does not match the schematic.
    for net in ["vbp", "pd", "vdd", "vss", "ota_out", "vg12", "tail", "f1", "f2", "n1", "n2", "nz"]:
        if net == "ota_out":
            continue
        text = net if net in PORTS + ["vg12"] else "xota/" + net
        if net in spines:
            label(top, "Metal3", text, spines[net], (min(reach[net]) + max(reach[net])) / 2)
        else:
            y, x_left, x_right = tracks[net]
            label(top, "Metal2", text, (x_left + x_right) / 2, y)
    for net in ["x", "vcm"]:
        y, x_left, x_right = tracks[net]
        label(top, "Metal2", net, (x_left + x_right) / 2, y)

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
