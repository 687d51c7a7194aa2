# vtc layout
import argparse
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "vtc.gds")

# nets of the two halves, each with its mirror image
TWINS = {f"{stem}{a}": f"{stem}{b}" for stem in ("X", "A", "S", "H", "OUT", "VIN") for a, b in (("P", "N"), ("N", "P"))}

# devices (um): kind, w of one finger, l, fingers, drain, gate, source; the N half mirrors the P half
W3, L3 = 0.62, 1.85  # input finger
W4, L4 = 3.0, 3.0    # Vconst finger
DEVICES = {
    # Vconst replica and stack replica
    "XMVR":   ("nmos", W4, L4, 1, "IBIAS", "IBIAS", "VSS"),
    "XMCSR1": ("nmos", W4, L4, 1, "SR", "VCONST", "VSS"),
    "XMCSR2": ("nmos", W4, L4, 1, "SR", "VCONST", "VSS"),
    "XMCC":   ("nmos", W4 / 2, L4, 1, "DR", "VCONST", "VSS"),
    "XMINR":  ("nmos", 1.2, 1.85, 1, "AR", "VRG", "SR"),
    "XMCKR":  ("nmos", 0.75, 0.5, 1, "DR", "VDD", "AR"),
    "XMPR1":  ("pmos", 4.0, 0.5, 2, "DR", "DR", "VDD"),
    "XMPR2":  ("pmos", 3.5, 0.5, 1, "DB0", "DR", "VDD"),
    "XMDB":   ("nmos", 1.0, 0.3, 1, "DB0", "DB0", "VSS"),
    "XCVC":   ("nmos", 5.0, 2.5, 4, "VSS", "VCONST", "VSS"),
    "XCDB":   ("nmos", 5.0, 2.5, 4, "VSS", "VDB", "VSS"),
    # clock buffers
    "XMBP":   ("pmos", 2.0, 0.13, 1, "CLKVB", "CLKV", "VDD"),
    "XMBN":   ("nmos", 1.0, 0.13, 1, "CLKVB", "CLKV", "VSS"),
    "XMDP":   ("pmos", 4.0, 0.13, 1, "CLKVD", "CLKVB", "VDD"),
    "XMDN":   ("nmos", 2.0, 0.13, 1, "CLKVD", "CLKVB", "VSS"),
    # input fingers, interdigitated
    "XMINP1": ("nmos", W3, L3, 1, "AP", "VINP", "SP"),
    "XMINP2": ("nmos", W3, L3, 1, "AP", "VINP", "SP"),
    "XMINP3": ("nmos", W3, L3, 1, "AP", "VINP", "SP"),
    "XMINP4": ("nmos", W3, L3, 1, "AP", "VINP", "SP"),
    "XMINN1": ("nmos", W3, L3, 1, "AN", "VINN", "SN"),
    "XMINN2": ("nmos", W3, L3, 1, "AN", "VINN", "SN"),
    "XMINN3": ("nmos", W3, L3, 1, "AN", "VINN", "SN"),
    "XMINN4": ("nmos", W3, L3, 1, "AN", "VINN", "SN"),
    # Vconst fingers, interdigitated
    "XMCSP1": ("nmos", W4, L4, 1, "SP", "VCONST", "VSS"),
    "XMCSP2": ("nmos", W4, L4, 1, "SP", "VCONST", "VSS"),
    "XMCSP3": ("nmos", W4, L4, 1, "SP", "VCONST", "VSS"),
    "XMCSP4": ("nmos", W4, L4, 1, "SP", "VCONST", "VSS"),
    "XMCSN1": ("nmos", W4, L4, 1, "SN", "VCONST", "VSS"),
    "XMCSN2": ("nmos", W4, L4, 1, "SN", "VCONST", "VSS"),
    "XMCSN3": ("nmos", W4, L4, 1, "SN", "VCONST", "VSS"),
    "XMCSN4": ("nmos", W4, L4, 1, "SN", "VCONST", "VSS"),
    # half-cell P; the N half is its mirror image (below)
    "XMPCP":  ("pmos", 1.5, 0.13, 1, "XP", "CLKVD", "VDD"),
    "XMCKP":  ("nmos", 1.5, 0.5, 1, "XP", "CLKVD", "AP"),
    "XMSRP":  ("nmos", 2.0, 0.13, 1, "SP", "CLKVB", "VSS"),
    "XMARP":  ("nmos", 0.3, 0.13, 1, "AP", "CLKVB", "VSS"),
    "XMHP":   ("nmos", 1.5, 0.13, 1, "XP", "OUTP", "HP"),
    "XMHFP":  ("nmos", 1.5, 0.13, 1, "HP", "CLKVD", "VSS"),
    "XCXP":   ("nmos", 0.6, 0.5, 1, "VSS", "XP", "VSS"),
    "XMOPP":  ("pmos", 6.0, 0.25, 1, "OUTP", "XP", "VDD"),
    "XMONP":  ("nmos", 1.4, 0.5, 1, "OUTP", "XP", "VSS"),
    "XMRP":   ("nmos", 1.0, 0.13, 1, "OUTP", "CLKVB", "VSS"),
    # dummies (gate, drain and source on VSS) and substrate ties inside the rows
    "DUM3L":  ("nmos", W3, L3, 1, "VSS", "VSS", "VSS"),
    "DUM3R":  ("nmos", W3, L3, 1, "VSS", "VSS", "VSS"),
    "DUM4L":  ("nmos", W4, L4, 1, "VSS", "VSS", "VSS"),
    "DUM4R":  ("nmos", W4, L4, 1, "VSS", "VSS", "VSS"),
    "TAP3L":  ("ptap1", 0.4, 1.5, 1, "VSS", None, "VSS"),
    "TAP3R":  ("ptap1", 0.4, 1.5, 1, "VSS", None, "VSS"),
    "TAP3C":  ("ptap1", 0.4, 1.5, 1, "VSS", None, "VSS"),
    "TAP4L":  ("ptap1", 0.4, W4, 1, "VSS", None, "VSS"),
    "TAP4R":  ("ptap1", 0.4, W4, 1, "VSS", None, "VSS"),
}

# half-cell N: each device of half-cell P with its twin nets
HALF_P = ["XMPCP", "XMCKP", "XMSRP", "XMARP", "XMHP", "XMHFP", "XCXP", "XMOPP", "XMONP", "XMRP"]
for name in HALF_P:
    kind, w, l, fingers, *nets = DEVICES[name]
    DEVICES[name[:-1] + "N"] = (kind, w, l, fingers, *(TWINS.get(net, net) for net in nets))

# rppd divider and filters: w, l of one stripe, stripes in series, ends
RESISTORS = {
    "XRVC": (0.5, 10.0, 2, "IBIAS", "VCONST"),
    "XRGT": (0.5, 12.0, 4, "VREF", "VRG"),
    "XRGB": (0.5, 16.0, 18, "VRG", "VSS"),
    "XRDB": (0.5, 20.0, 2, "DB0", "VDB"),
}

GAP = 1.4  # between devices in a row

# rows from the bottom: the side the gates leave on, the gap between devices, then the devices from the
# axis outwards on the left, those on the axis, and from the axis outwards on the right (ABBA ABBA)
ROWS = [
    ("up", GAP, [], ["XCVC", "XRVC", "XRGT", "XRGB", "XRDB", "XCDB"], []),
    ("down", GAP, ["TAP4L", "XMCSR1", "XMCSP2", "XMCSN2", "XMCSN1", "XMCSP1", "DUM4L"], ["XMVR"],
     ["TAP4R", "XMCSR2", "XMCSP3", "XMCSN3", "XMCSN4", "XMCSP4", "DUM4R", "XMCC"]),
    ("down", 1.6, ["XMINP2", "XMINN2", "XMINN1", "XMINP1", "DUM3L"], ["XMINR"],
     ["XMINP3", "XMINN3", "XMINN4", "XMINP4", "DUM3R"]),
    ("up", GAP, ["XMRP", "XMONP", "XCXP", "XMCKP", "XMARP", "XMSRP", "XMHP", "XMHFP", "TAP3L"], ["XMDN", "XMBN", "TAP3C", "XMCKR", "XMDB"],
     ["XMRN", "XMONN", "XCXN", "XMCKN", "XMARN", "XMSRN", "XMHN", "XMHFN", "TAP3R"]),
    ("down", GAP, ["XMOPP", "XMPCP"], ["XMPR2", "XMDP", "XMBP", "XMPR1"], ["XMOPN", "XMPCN"]),
]

# The precharge PMOS turns against its row, so that X stays out of the band above the PMOS row.
TURNED = {"XMPCP", "XMPCN"}


PORTS = ["CLKV", "VINP", "VINN", "VREF", "IBIAS", "VCONST", "VDB", "OUTP", "OUTN", "VDD", "VSS"]

# drawing grid (um)
PITCH = 1.0         # Metal2 tracks, far apart: the wiring of A and S takes charge from X at each start
TRACK = 0.2         # Metal2 track width
WIRE = 0.2          # Metal1 stubs and lanes
PAD = 0.29          # Metal1 under a via or over a gate contact
STRIPE = 1.5        # rppd stripe pitch
RING = 0.6          # substrate tie ring width
CLEAR = 0.6         # Metal1 of different nets closer than this in x must not overlap in y
MARGIN = 0.7        # between a row's shapes and the first track of a band

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.label": (10, 25), "NWell": (31, 0), "pSD": (14, 0),
          "PolyRes": (128, 0)}


def snap(value):
    return round(value / 0.005) * 0.005


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def name_of(part):
    return part.name.split(".")[0]


class Terminal:
    """Where a stub leaves a device (local point, so that it follows the device) or where a lane meets a band."""

    def __init__(self, net, x, y, direction, device):
        self.net, self.local, self.direction, self.device = net, (x, y), direction, device

    @property
    def x(self):
        return self.device.point(*self.local)[0] if self.device else self.local[0]

    @property
    def y(self):
        return self.device.point(*self.local)[1] if self.device else self.local[1]


class Placed:
    """One kit PCell in the top cell, with its terminals' stub points."""

    def __init__(self, layout, name, kind, w, l, fingers, nets):
        self.name, self.kind, self.fingers, self.nets = name, kind, fingers, nets
        if kind == "rppd":
            params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "b": 0, "ps": "0.18u"}
        elif kind == "ptap1":
            params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u"}
        else:
            params = {"w": f"{w * fingers:.4g}u", "l": f"{l:.4g}u", "ng": fingers}
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        if self.cell is None:
            raise SystemExit(f"vtc.py: the kit has no PCell {kind}")
        shapes = {key: [s.dbbox() for s in self.cell.shapes(layout.layer(*LAYERS[key])).each() if not s.is_text()]
                  for key in ("Metal1", "GatPoly", "Activ", "PolyRes")}
        if kind == "rppd":
            self.body = shapes["PolyRes"][0]
        else:
            self.body = db.DBox()
            for b in shapes["Activ"]:
                self.body += b
            self.strips = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes["Metal1"]})
            self.gates = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes["GatPoly"] if b.top > self.body.top})
        assert abs(self.body.left) < 1e-6 and abs(self.body.bottom) < 1e-6, name
        self.width, self.height = self.body.width(), self.body.height()
        self.flip_x = self.flip_y = False
        self.x = self.y = 0.0

    def top(self, x1, y1, x2, y2):
        """A local box in top-cell coordinates."""
        if self.flip_x:
            x1, x2 = self.width - x2, self.width - x1
        if self.flip_y:
            y1, y2 = self.height - y2, self.height - y1
        return box(self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    def trans(self):
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(self.flip_x, self.flip_y)]
        return db.DTrans(rotation, db.DVector(snap(self.x + self.width * self.flip_x), snap(self.y + self.height * self.flip_y)))

    def point(self, x, y):
        b = self.top(x, y, x, y)
        return b.left, b.bottom

    def terminals(self):
        """Where each terminal's stub starts, and the way it leaves."""
        up = -1 if self.flip_y else 1
        found = []
        if self.kind == "rppd":
            found.append(Terminal(self.nets[0], self.width / 2, self.height + 0.28, up, self))
            return found
        if self.kind == "ptap1":
            x1, _, x2, _ = self.strips[0]
            found.append(Terminal(self.nets[0], (x1 + x2) / 2, 0.0, -up, self))
            return found
        drain, gate, source = self.nets
        for n, (x1, y1, x2, y2) in enumerate(self.strips):
            net = source if n % 2 == 0 else drain
            if net == gate == drain != source and n % 2 == 1 and self.fingers == 1:
                continue
            found.append(Terminal(net, (x1 + x2) / 2, 0.0, -up, self))
        if gate == drain == source:
            return found
        for x1, y1, x2, y2 in self.gates:
            found.append(Terminal(gate, (x1 + x2) / 2, self.height + 0.38, up, self))
        return found


def gate_contacts(part, rect):
    """Poly raised past the Activ, one contact and a Metal1 pad on each gate; a diode's drain joined to it."""
    h = part.height
    for x1, y1, x2, y2 in part.gates:
        xc = (x1 + x2) / 2
        rect("GatPoly", part.top(x1, h, x2, h + 0.53))
        rect("GatPoly", part.top(min(x1, xc - 0.15), h + 0.23, max(x2, xc + 0.15), h + 0.53))
        rect("Cont", part.top(xc - 0.08, h + 0.30, xc + 0.08, h + 0.46))
        rect("Metal1", part.top(xc - PAD / 2, h + 0.235, xc + PAD / 2, h + 0.525))
    drain, gate, _ = part.nets
    if drain == gate and part.fingers == 1:
        x1, _, x2, _ = part.strips[1]
        xc = (part.gates[0][0] + part.gates[0][2]) / 2
        rect("Metal1", part.top(x1, h - 0.1, x2, h + 0.525))
        rect("Metal1", part.top(xc, h + 0.235, x2, h + 0.525))


def band_levels(found, extent, columns, pairs):
    """Pack one band's nets into levels: ({net: [(level, x1, x2)]}, [(net, x, level, level)]), or None
    where stubs would cross in a loop or an upright of a swap would meet a stub."""
    items, swaps = [], []
    for p, n in pairs:
        if (p, n) not in columns:
            items += [[(p, *extent[p])], [(n, *extent[n])]]
            continue
        c1, c2 = columns[(p, n)]
        (pl, ph), (nl, nh) = extent[p], extent[n]
        low, high, bridge_p, bridge_n = [(p, pl, -c1), (n, c1, nh)], [(n, nl, -c2), (p, c2, ph)], [(p, -c1, c2)], [(n, -c2, c1)]
        items += [low, high, bridge_p, bridge_n]
        swaps += [(p, -c1, low, bridge_p), (p, c2, bridge_p, high), (n, c1, low, bridge_n), (n, -c2, bridge_n, high)]
    for net in sorted(extent):
        twin = TWINS.get(net)
        if any(net in pair for pair in pairs) or (twin in extent and net.endswith("N")):
            continue
        items.append([(net, *extent[net])] + ([(twin, *extent[twin])] if twin in extent else []))

    def item_of(net, x):
        return next(i for i, item in enumerate(items) for piece in item if piece[0] == net and piece[1] - 0.01 <= x <= piece[2] + 0.01)

    below = {}
    for low in found:
        for high in found:
            if low.net != high.net and low.direction > 0 and high.direction < 0 and abs(low.x - high.x) < CLEAR:
                below.setdefault(item_of(high.net, high.x), set()).add(item_of(low.net, low.x))
    # A swap's four pieces take four whole levels of their own, in turn, so that their neighbours mirror too.
    blocks = [[items.index(piece) for piece in swaps[k][2:] + swaps[k + 3][2:]] for k in range(0, len(swaps), 4)]
    in_block = {i for block in blocks for i in block}
    units = blocks + [[i] for i in range(len(items)) if i not in in_block]
    level, k = {}, 0
    while len(level) < len(items):
        ready = [u for u in units if u[0] not in level and all(below.get(i, set()) - set(u) <= set(level) for i in u)]
        if not ready:
            return None
        block = next((u for u in ready if len(u) > 1), None)
        if block:
            order = next((o for o in (block, block[::-1]) if all(o.index(j) < o.index(i) for i in o for j in below.get(i, ()) if j in o)), None)
            if order is None:
                return None
            level.update({i: k + n for n, i in enumerate(order)})
            k += len(order)
            continue
        taken = []
        for u in sorted(ready, key=lambda u: min(piece[1] for piece in items[u[0]])):
            spans = [piece[1:] for piece in items[u[0]]]
            if all(lo - PAD > hi2 + PAD + 0.45 or lo2 - PAD > hi + PAD + 0.45 for lo, hi in spans for lo2, hi2 in taken) \
                    and all(level[j] < k for j in below.get(u[0], ())):
                level[u[0]] = k
                taken += spans
        k += 1
    uprights = [(net, x, level[items.index(a)], level[items.index(c)]) for net, x, a, c in swaps]
    for net, x, one, other in uprights:
        for t in found:
            if t.net != net and abs(t.x - x) < 0.5:
                reach = (-1, level[item_of(t.net, t.x)]) if t.direction > 0 else (level[item_of(t.net, t.x)], 1e9)
                if reach[0] <= max(one, other) and min(one, other) <= reach[1]:
                    return None
    pieces = {}
    for i, item in enumerate(items):
        for net, x1, x2 in item:
            pieces.setdefault(net, []).append((level[i], x1, x2))
    return pieces, uprights


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vtc")
    layer = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def rect(key, b):
        top.shapes(layer[key]).insert(b)

    vias = {}

    def via(x, y):
        # a via closer than a via pitch to one already on this track would merge with it: bridge in Metal1
        near = [x0 for x0 in vias.get(round(y, 3), []) if abs(x0 - x) < 0.45]
        if near:
            rect("Metal1", box(min(x, near[0]) - PAD / 2, y - PAD / 2, max(x, near[0]) + PAD / 2, y + PAD / 2))
            return
        vias.setdefault(round(y, 3), []).append(x)
        rect("Via1", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        rect("Metal1", box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        rect("Metal2", box(x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2))

    # place the PCells row by row
    print("vtc.py: placing devices")
    rows = []
    for index, (gates, gap, left, centre, right) in enumerate(ROWS):
        parts = {}
        for name in left + centre + right:
            if name in RESISTORS:
                w, l, stripes, end_a, end_b = RESISTORS[name]
                parts[name] = []
                for k in range(stripes):
                    part = Placed(layout, f"{name}.{k}", "rppd", w, l, 1, [end_a if k == 0 else end_b if k == stripes - 1 else None])
                    part.resistor, part.stripe = name, k
                    parts[name].append(part)
            else:
                kind, w, l, fingers, *nets = DEVICES[name]
                parts[name] = [Placed(layout, name, kind, w, l, fingers, nets)]
        middle = [p for name in centre for p in parts[name]]
        x = 0.0
        for k, part in enumerate(middle):
            step = STRIPE if part.kind == "rppd" and k + 1 < len(middle) and middle[k + 1].kind == "rppd" else part.width + gap
            part.x, x = x, x + step
        for part in middle:
            part.x = snap(part.x - (x - gap) / 2)
        edge = (x - gap) / 2
        for names, sign in ((left, -1), (right, 1)):
            x = edge + gap
            for name in names:
                part = parts[name][0]
                part.x, x = snap(x if sign > 0 else -x - part.width), x + part.width + gap
                part.flip_x = sign > 0
        row = sorted((p for ps in parts.values() for p in ps), key=lambda p: p.x)
        for part in row:
            part.flip_y = (gates == "down") != (name_of(part) in TURNED)
        rows.append((gates, row))
    tallest = max(p.height for p in rows[0][1] if p.kind != "rppd")
    for part in rows[0][1]:
        if part.kind == "rppd":
            part.y = tallest - part.height

    # gather each band's terminals (band b lies below row b)
    print("vtc.py: gathering terminals")
    bands = [[] for _ in range(len(ROWS) + 1)]
    for index, (_, row) in enumerate(rows):
        for part in row:
            for t in part.terminals():
                if t.net is not None:
                    bands[index + (t.direction > 0)].append(t)
    if any(t.net != "VSS" for t in bands[0]):
        raise SystemExit("vtc.py: only VSS may leave the lowest row downwards")
    nets_in = {}
    for b, found in enumerate(bands):
        for t in found:
            nets_in.setdefault(t.net, set()).add(b)
    nets_in["VDD"] = nets_in.get("VDD", set()) | {len(ROWS)}

    # lanes: Metal1 uprights through the gaps between devices, for nets in several bands
    print("vtc.py: choosing lanes")
    span = [min(p.x for _, r in rows for p in r) - 1.0, max(p.x + p.width for _, r in rows for p in r) + 1.0]
    lanes = {}

    def lane_fits(net, x, low, high):
        for b in range(low, high + 1):
            if any(t.net != net and abs(t.x - x) < CLEAR for t in bands[b]):
                return False
        for r in range(low, high):
            if any(p.x - 0.45 < x < p.x + p.width + 0.45 for p in rows[r][1]):
                return False
        return all(abs(x - other) >= CLEAR or high < lo or hi < low for others, lo, hi in lanes.values() for other in others)

    order = sorted(nets_in, key=lambda n: (n not in TWINS, n[:-1], n[-1] == "N"))
    for net in order:
        if net == "VSS" or len(nets_in[net]) < 2:
            continue
        low, high = min(nets_in[net]), max(nets_in[net])
        xs = [t.x for b in nets_in[net] for t in bands[b] if t.net == net]
        twin = TWINS.get(net)
        candidates = [-x for x in lanes[twin][0]] if twin in lanes else []
        start = snap(sum(xs) / len(xs))
        candidates += [snap(start + sign * k * 0.05) for k in range(int((span[1] - span[0]) / 0.05)) for sign in (1, -1)]
        x = next((x for x in candidates if span[0] < x < span[1] and lane_fits(net, x, low, high)
                  and (twin is None or twin in lanes or lane_fits(twin, -x, low, high))), None)
        if x is None:
            raise SystemExit(f"vtc.py: no lane for {net} from band {low} to {high}")
        lanes[net] = ([x], low, high)
        # a net of both halves gets a mirrored second lane, so that each half sees the same wiring
        if twin is None and abs(x) > CLEAR and lane_fits(net, -x, low, high):
            lanes[net] = ([x, -x], low, high)
        for x in lanes[net][0]:
            for b in range(low, high + 1):
                if b in nets_in[net]:
                    bands[b].append(Terminal(net, x, None, 0, None))

    # tracks: each band's nets packed bottom-up, a stub from below never crossing one from above
    print("vtc.py: assigning tracks")
    ring_x = (span[0] - 1.0 - RING / 2, span[1] + 1.0 + RING / 2)
    tracks, jogs = [{}], [[]]
    for b, found in enumerate(bands[1:], 1):
        extent = {}
        for t in found:
            if b == len(ROWS) and t.net == "VDD":
                continue
            lo, hi = extent.get(t.net, (t.x, t.x))
            extent[t.net] = (min(lo, t.x), max(hi, t.x))
        if "CLKV" in extent:
            extent["CLKV"] = (min(extent["CLKV"][0], -0.3), max(extent["CLKV"][1], 0.3))
        for net, (lo, hi) in extent.items():
            if hi - lo < 0.8:
                extent[net] = ((lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4)
        if "VSS" in extent:
            extent["VSS"] = ring_x

        # Twins side by side share a level. Twins that both cross the axis swap levels near it, each
        # over a short bridge of its own, so that each half sees its mirror image's wiring.
        pairs = []
        for p in sorted(n for n in extent if n in TWINS and n.endswith("P")):
            n = TWINS[p]
            if n in extent and not (extent[p][1] + 1.0 < extent[n][0] or extent[n][1] + 1.0 < extent[p][0]):
                pairs.append((p, n))
        columns = {}
        for pair in pairs:
            (pl, ph), (nl, nh) = extent[pair[0]], extent[pair[1]]
            reach = min(ph, nh, -pl, -nl) - 0.3
            options = [snap(0.5 + 0.05 * k) for k in range(int((reach - 0.5) / 0.05))]
            options = [c for c in options if all(abs(abs(t.x) - c) >= 0.5 for t in found if t.device is None)
                       and all(abs(c - taken) >= 0.5 for chosen in columns.values() for taken in chosen)]
            trials = sorted(((c1, c2) for c1 in options for c2 in options if abs(c1 - c2) >= 0.5), key=lambda c: c[0] + c[1])
            chosen = next((c for c in trials if band_levels(found, extent, columns | {pair: c}, pairs) is not None), None)
            if chosen is None:
                raise SystemExit(f"vtc.py: band {b}: no place where {pair[0]} and {pair[1]} can swap levels")
            columns[pair] = chosen
        result = band_levels(found, extent, columns, pairs)
        if result is None:
            raise SystemExit(f"vtc.py: band {b}: stubs from below and from above cross in a loop; change a row's gap")
        tracks.append(result[0])
        jogs.append(result[1])

    # stack rows and bands from the bottom ring upwards
    print("vtc.py: stacking rows")
    extents = []
    for gates, row in rows:
        if gates == "down":
            for part in row:
                part.y = -part.height
        lo = min(p.y - (0.525 if p.flip_y else 0.43 if p.kind == "rppd" else 0.0) for p in row)
        hi = max(p.y + p.height + (0.0 if p.flip_y else 0.525) for p in row)
        extents.append((lo, hi))
    y = RING + 1.5
    band_y = [RING]
    for index, (gates, row) in enumerate(rows):
        if index:
            count = len({piece[0] for pieces in tracks[index].values() for piece in pieces})
            band_y.append(y + MARGIN)
            y += 2 * MARGIN + max(count - 1, 0) * PITCH + TRACK
        shift = y - extents[index][0]
        for part in row:
            part.y = snap(part.y + shift)
        y += extents[index][1] - extents[index][0]
    count = len({piece[0] for pieces in tracks[len(ROWS)].values() for piece in pieces})
    band_y.append(y + MARGIN)
    y += 2 * MARGIN + max(count - 1, 0) * PITCH + TRACK
    rail_y = y + 0.3
    top_y = rail_y + 2.5

    def level_y(b, level):
        return snap(band_y[b] + TRACK / 2 + level * PITCH)

    def track_y(b, net, x):
        if b == 0 and net == "VSS":
            return RING / 2
        if b == len(ROWS) and net == "VDD":
            return rail_y
        return level_y(b, next(level for level, x1, x2 in tracks[b][net] if x1 - 0.01 <= x <= x2 + 0.01))

    # instances, gate contacts, stubs and vias
    print("vtc.py: drawing devices and stubs")
    for _, row in rows:
        for part in row:
            top.insert(db.DCellInstArray(part.cell.cell_index(), part.trans()))
            if part.kind in ("nmos", "pmos"):
                gate_contacts(part, rect)
    landings = {}
    for b, found in enumerate(bands):
        for t in found:
            if (b, t.net) not in ((0, "VSS"), (len(ROWS), "VDD")):
                landings.setdefault((b, t.net), []).append(t.x)
            if t.device is None:
                continue
            target = track_y(b, t.net, t.x)
            start = t.y - {"rppd": 0.0, "ptap1": 0.4}.get(t.device.kind, 0.1) * t.direction
            rect("Metal1", box(t.x - WIRE / 2, start, t.x + WIRE / 2, target))

    # one via where stubs of one net land close together on its track, the stubs bridged in Metal1
    for (b, net), xs in landings.items():
        xs = sorted(xs)
        cluster = [xs[0]]
        for x in xs[1:] + [None]:
            yc = track_y(b, net, cluster[0])
            if x is not None and x - cluster[-1] < 0.45 and track_y(b, net, x) == yc:
                cluster.append(x)
                continue
            via(cluster[0], yc)
            rect("Metal1", box(cluster[0] - PAD / 2, yc - PAD / 2, cluster[-1] + PAD / 2, yc + PAD / 2))
            cluster = [x]

    # resistor stripes joined in series, bottom and top heads in turn
    for _, row in rows:
        stripes = [p for p in row if p.kind == "rppd"]
        for a, b in zip(stripes, stripes[1:]):
            if a.resistor != b.resistor:
                continue
            if a.stripe % 2 == 0:
                rect("Metal1", box(a.x + 0.02, a.y - 0.43, b.x + 0.48, a.y - 0.13))
            else:
                rect("Metal1", box(a.x + 0.02, a.y + a.height + 0.13, b.x + 0.48, a.y + a.height + 0.43))

    # lanes
    for net, (xs, low, high) in lanes.items():
        for x in xs:
            ys = [track_y(b, net, x) for b in range(low, high + 1) if b in nets_in[net]]
            rect("Metal1", box(x - WIRE / 2, min(ys), x + WIRE / 2, max(ys)))

    # tracks, and the uprights where twins swap levels
    for b in range(1, len(ROWS) + 1):
        for net, pieces in tracks[b].items():
            for level, x1, x2 in pieces:
                yc = level_y(b, level)
                rect("Metal2", box(x1 - PAD / 2, yc - TRACK / 2, x2 + PAD / 2, yc + TRACK / 2))
                if net == "VSS":
                    via(ring_x[0], yc)
                    via(ring_x[1], yc)
        for net, x, one, other in jogs[b]:
            rect("Metal1", box(x - WIRE / 2, level_y(b, one), x + WIRE / 2, level_y(b, other)))
            via(x, level_y(b, one))
            via(x, level_y(b, other))

    # substrate tie ring, NWell tie rail and NWell
    print("vtc.py: drawing ties and wells")
    left, right = ring_x[0] - RING / 2, ring_x[1] + RING / 2
    width = right - left
    for x, y0, w, l in ((left, 0.0, width, RING), (left, top_y, width, RING),
                        (left, RING + 0.3, RING, top_y - RING - 0.6), (right - RING, RING + 0.3, RING, top_y - RING - 0.6)):
        tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(w):.4g}u", "l": f"{snap(l):.4g}u"})
        top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(snap(x), snap(y0)))))
    for key in ("Metal1", "pSD"):
        grow = 0.03 if key == "pSD" else 0.0
        rect(key, box(left - grow, -grow, right + grow, RING + grow))
        rect(key, box(left - grow, top_y - grow, right + grow, top_y + RING + grow))
        rect(key, box(left - grow, -grow, left + RING + grow, top_y + RING + grow))
        rect(key, box(right - RING - grow, -grow, right + grow, top_y + RING + grow))
    pmos = [p for p in rows[-1][1]]
    well_left = min(p.x for p in pmos) - 2.0
    well_right = max(p.x + p.width for p in pmos) + 2.0
    tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{snap(well_right - well_left - 2.6):.4g}u", "l": "0.6u"})
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(snap(well_left + 1.3), snap(rail_y - 0.3)))))
    rect("Metal1", box(well_left + 1.3, rail_y - 0.25, well_right - 1.3, rail_y + 0.25))
    rect("NWell", box(well_left, extents[-1][0] + rows[-1][1][0].y + rows[-1][1][0].height - 0.6, well_right, rail_y + 1.6))
    rect("Metal2", box(well_left + 1.5, rail_y - 0.15, well_right - 1.5, rail_y + 0.15))
    x = well_left + 1.8
    while x < well_right - 1.8:
        via(x, rail_y)
        x += 2.0
    rect("Metal2", box(left + 0.5, RING / 2 - 0.15, right - 0.5, RING / 2 + 0.15))
    x = left + 0.8
    while x < right - 0.8:
        via(x, RING / 2)
        x += 2.0

    # pins: a labelled Metal2 piece of each port's wire
    print("vtc.py: labelling ports")
    for net in PORTS:
        if net == "VDD":
            at = (0.0, rail_y)
        elif net == "VSS":
            at = (0.0, RING / 2)
        else:
            b = min(b for b in range(1, len(ROWS) + 1) if net in tracks[b])
            level, x1, x2 = max(tracks[b][net], key=lambda piece: piece[2] - piece[1])
            at = (0.0 if net == "CLKV" else snap((x1 + x2) / 2), level_y(b, level))
        pin = box(at[0] - 0.145, at[1] - TRACK / 2, at[0] + 0.145, at[1] + TRACK / 2)
        rect("Metal2.pin", pin)
        top.shapes(layer["Metal2.label"]).insert(db.DText(net, db.DTrans(db.DVector(*at))))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    bbox = top.dbbox()
    print(f"vtc.py: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
    return layout, top


def picture(gds, png, width=900):
    """A PNG of the drawn cell in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.path.dirname(KIT_PYTHON), "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, width)
    print(f"vtc.py: wrote {png}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the vtc cell into build/gds/vtc.gds.")
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args()
    main()
    if args.png:
        picture(OUT, args.png)
