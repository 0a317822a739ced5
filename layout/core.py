#!/usr/bin/env python3
#-----------------------------------------------------------------
# core.py  drawn core of the OTA and its common-mode loops
#-----------------------------------------------------------------
import argparse
import atexit
import os
import pathlib
import re
import shutil
import sys
import tempfile
from collections import Counter

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "core.spice"

#-----------------------------------------------------------------
# Placement
#-----------------------------------------------------------------
# Bands run bottom to top. Each band is one row of devices with its
# tie row and source-drain channel below and its gate channel above.
# A name is CELL.DEVICE of the cells. A device named n times is split
# into n parallel parts of whole fingers. ~ marks a dummy of that
# device's finger and length, and ? a device that a stack may lose.
# The nmos switches of the output loop sit between the pmos switches
# and the loop's capacitors, which keeps the switched nodes short.

# band          kind   ties    devices, left to right
BANDS = [
    ("cmfb_n",      "nmos", "ptap", """
        ~cmfb.xmsp cmfb.xmsp cmfb.xmrp cmfb.xmrn cmfb.xmsn
        cmfb.xmsn cmfb.xmrn cmfb.xmrp cmfb.xmsp ~cmfb.xmsp
        ~cmfb.xmtp cmfb.xmtp cmfb.xmtn ~cmfb.xmtn"""),
    ("pair_bottom", "nmos", "ptap", """
        ~ota.xm1b ota.xm1b ota.xm2b ota.xm2b ota.xm1b ~ota.xm1b"""),
    ("pair_middle", "nmos", "ptap", """
        ~ota.xm1m? ota.xm1m? ota.xm2m? ota.xm2m? ota.xm1m? ~ota.xm1m?"""),
    ("pair_top",    "nmos", "ptap", """
        ~ota.xm1 ota.xm1 ota.xm2 ota.xm2 ota.xm1 ~ota.xm1"""),
    ("fvf_n",       "nmos", "ptap", """
        ~ota.xmfa ota.xmtac ota.xmtbc ota.xmfa ota.xmfb
        ota.xmta ota.xmsa ota.xmtb ota.xmsb
        ota.xmfb ota.xmfa ota.xmtbc ota.xmtac ~ota.xmfa"""),
    ("stage2_n",    "nmos", "ptap", """
        ota.xrzp ~ota.xmn2p
        ota.xmn2p ota.xmn2pb ota.xmn2nb ota.xmn2n
        ota.xmn2n ota.xmn2nb ota.xmn2pb ota.xmn2p
        ~ota.xmn2p ota.xrzn"""),
    ("stage2_p",    "pmos", "ntap", """
        ~ota.xmp2p
        ota.xmp2p ota.xmp2pb ota.xmp2nb ota.xmp2n
        ota.xmp2n ota.xmp2nb ota.xmp2pb ota.xmp2p
        ~ota.xmp2p"""),
    ("loads_p",     "pmos", "ntap", """
        ~ota.xmlpc ota.xmlpc ota.xmlnc ota.xmlp ota.xmln ota.xmtp
        ota.xmtn ota.xmln ota.xmlp ota.xmlnc ota.xmlpc ~ota.xmlpc"""),
    ("fvf_p",       "pmos", "ntap", """
        ~ota.xmba ota.xmdac ota.xmdbc ota.xmda ota.xmdb ota.xmba ota.xmbb
        ota.xmca ota.xmcb
        ota.xmbb ota.xmba ota.xmdb ota.xmda ota.xmdbc ota.xmdac ~ota.xmba"""),
    ("cmfb_p",      "pmos", "ntap", """
        cmfb.xmatpp cmfb.xmabpp cmfb.xmbtpp cmfb.xmbbpp
        ota.xmeqp cmfb.xmcd cmfb.xmcx ota.xmeqp
        cmfb.xmbbnp cmfb.xmbtnp cmfb.xmabnp cmfb.xmatnp"""),
    ("pdown_p",     "pmos", "ntap", """
        cmfb.xmpdp cmfb.xmpdc2"""),
    ("error_p",     "pmos", "ntap", """
        ~cmfb.xmed cmfb.xmedb cmfb.xmed cmfb.xmeo cmfb.xmeob ~cmfb.xmeo"""),
    ("pdown_n",     "nmos", "ptap", """
        ota.xmpdo1p cmfb.xmpdn ota.xmpdo1n"""),
    ("switch_n",    "nmos", "ptap", """
        cmfb.xmatpn cmfb.xmabpn cmfb.xmbtpn cmfb.xmbbpn ota.xmeqn
        cmfb.xmbbnn cmfb.xmbtnn cmfb.xmabnn cmfb.xmatnn"""),
    ("error_n",     "nmos", "ptap", """
        ~cmfb.xmes cmfb.xmes cmfb.xmer cmfb.xmet cmfb.xmer cmfb.xmes
        ~cmfb.xmes"""),
    ("cmfb_caps",   "cap",  "none", """
        cmfb.xcrp cmfb.xcsp cmfb.xcsn cmfb.xcrn"""),
    ("miller",      "cap",  "none", """
        ota.xccp ota.xcld ota.xccn"""),
]

SUPPLY = {"nmos": "vss", "pmos": "vdd"}

# Differential nets are routed as mirror images, the first of each
# pair left of the centre line and the second right of it.
PAIRS = [
    ("inp",       "inn"),
    ("o1p",       "o1n"),
    ("outp",      "outn"),
    ("ota.mp",    "ota.mn"),
    ("ota.mp2",   "ota.mn2"),
    ("ota.xb",    "ota.xa"),
    ("ota.yb",    "ota.ya"),
    ("ota.tb",    "ota.ta"),
    ("ota.gdb",   "ota.gda"),
    ("ota.zdb",   "ota.zda"),
    ("ota.zp",    "ota.zn"),
    ("ota.np2",   "ota.nn2"),
    ("ota.pp2",   "ota.pn2"),
    ("ota.rcp",   "ota.rcn"),
    ("cmfb.tp",   "cmfb.tn"),
    ("cmfb.rtp",  "cmfb.rtn"),
    ("cmfb.rbp",  "cmfb.rbn"),
]
LEFT = {a: b for a, b in PAIRS}
RIGHT = {b: a for a, b in PAIRS}

# phases, kept off the quiet nets of a channel by a supply track
CLOCKS = ["p1", "p1b", "p2", "p2b"]

# Ports that only testbenches reach. Each keeps a riser beside its
# devices with the pin on it. A trunk at the side of the core gave
# cmsense about 300 fF of wire, more than its sensing capacitors.
LOCAL_PORTS = ["cmsense", "cm1", "cm2"]

#-----------------------------------------------------------------
# Layers and rules
#-----------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Metal3.pin":   (30, 2),
    "Metal3.label": (30, 25),
    "prBoundary":   (189, 0),
}

GRID        = 0.005
VIA         = 0.19     # Via1 to Via4
VIA_SPACE   = 0.22
TOP_VIA     = 0.42     # TopVia1, also its space
TRACK       = 0.30     # signal track and trunk width
POWER_TRACK = 0.60
POWER_TRUNK = 2.00
TRACK_SPACE = 0.30
STRAP       = 0.16     # Metal1 lane from a terminal to its track
GAP_MOS     = 0.80
GAP_OTHER   = 1.50
GAP_CAP     = 3.00
BAND_GAP    = 0.60
WELL_GAP    = 2.00     # extra space where nmos bands meet pmos bands
TIE_REACH   = 1.50     # ties run past the outer devices by this much


class LayoutError(Exception):
    pass


#-----------------------------------------------------------------
# Reading the cells
#-----------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "": 1.0}

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
OTHER_MODELS = {"rppd": "rppd", "cap_cmim": "cmim"}


def to_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.strip().lower())
    if match is None:
        raise LayoutError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def spice_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise LayoutError(f"no file {path}")

    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            lines += spice_lines(path.parent / words[1].strip("\"'"), seen)
            continue
        lines.append(line)
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([w.lower() for w in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    return subcircuits


def read_devices(path):
    """Every device of the core, keyed CELL.DEVICE, with core-level nets."""
    subcircuits = read_subcircuits(path)
    if "core" not in subcircuits:
        raise LayoutError(f"no subcircuit core in {path}")
    ports, instances = subcircuits["core"]
    devices = {}

    def add(cell, words, nets_of):
        name = words[0].lower()
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        plain = [w.lower() for w in words[1:] if "=" not in w]
        model = plain[-1]
        if model in MOS_MODELS:
            kind, count = MOS_MODELS[model], 4
        elif model in OTHER_MODELS:
            kind = OTHER_MODELS[model]
            count = 3 if kind == "rppd" else 2
        else:
            raise LayoutError(f"{cell}.{name}: no PCell for the model {model}")
        nets = [nets_of(net) for net in plain[:-1]]
        if len(nets) != count:
            raise LayoutError(f"{cell}.{name}: {len(nets)} nets, a {model} has {count}")
        if "m" in params and params["m"] != "1":
            raise LayoutError(f"{cell}.{name}: m={params['m']} is not drawn")
        for key in ("w", "l"):
            if key not in params:
                raise LayoutError(f"{cell}.{name} has no {key}")
        devices[f"{cell}.{name}"] = {
            "kind":  kind,
            "model": model,
            "nets":  nets,
            "w":     to_um(params["w"]),
            "l":     to_um(params["l"]),
            "ng":    int(params.get("ng", "1")),
            "b":     int(params.get("b", "0")),
        }

    cells_seen = set()
    for words in instances:
        plain = [w.lower() for w in words if "=" not in w]
        target = plain[-1]
        if target not in subcircuits:
            add("core", words, lambda net: net)
            continue
        if target in cells_seen:
            raise LayoutError(f"core holds {target} twice, names would clash")
        cells_seen.add(target)
        cell_ports, cell_instances = subcircuits[target]
        outer = plain[1:-1]
        if len(outer) != len(cell_ports):
            raise LayoutError(f"{plain[0]}: {len(outer)} nets, {target} has {len(cell_ports)} ports")
        mapping = dict(zip(cell_ports, outer))
        for inner in cell_instances:
            add(target, inner, lambda net, m=mapping, c=target: m.get(net, f"{c}.{net}"))
    return ports, devices


#-----------------------------------------------------------------
# Parts of split devices
#-----------------------------------------------------------------
def grid(value):
    return round(value / GRID) * GRID


def split(device, parts, name):
    """w and ng of each parallel part of a device named parts times."""
    w, ng = device["w"], device["ng"]
    finger = w / ng
    if parts == 1:
        return [(w, ng)]
    if device["kind"] not in ("nmos", "pmos"):
        raise LayoutError(f"{name} is placed {parts} times, only a transistor splits")

    # Parts are whole fingers. A narrower finger has another threshold
    # and current per micron, so a single finger is never halved.
    if ng < parts:
        raise LayoutError(f"{name}: {ng} fingers of {finger:g}u do not split into {parts} parts")
    counts = [ng // parts + (1 if i < ng % parts else 0) for i in range(parts)]
    return [(finger * n, n) for n in counts]


def resolve_bands(devices):
    """Band rows as lists of placed parts; fails on any device left out."""
    tokens = []
    for band, kind, ties, text in BANDS:
        for word in text.split():
            dummy = word.startswith("~")
            optional = word.endswith("?")
            tokens.append((band, word.strip("~?"), dummy, optional))

    counts = Counter(name for _, name, dummy, _ in tokens if not dummy)
    missing = sorted(name for name, _ in counts.items()
                     if name not in devices and not any(
                         t[1] == name and t[3] for t in tokens))
    unplaced = sorted(set(devices) - set(counts))
    problems = []
    if missing:
        problems.append("placed but not in the cells: " + ", ".join(missing))
    if unplaced:
        problems.append("in the cells but not placed: " + ", ".join(unplaced))
    if problems:
        raise LayoutError("; ".join(problems))

    split_of = {name: split(devices[name], n, name)
                for name, n in counts.items() if name in devices}
    used = Counter()
    rows = {band: [] for band, _, _, _ in BANDS}
    kinds = {band: kind for band, kind, _, _ in BANDS}
    for name in sorted({t[1] for t in tokens if t[1] not in devices}):
        print(f"{name}: not in the cells, its places are left out")

    for band, name, dummy, optional in tokens:
        if name not in devices:
            continue
        device = devices[name]
        allowed = {"nmos": ("nmos", "rppd"), "pmos": ("pmos", "rppd"), "cap": ("cmim",)}
        if device["kind"] not in allowed[kinds[band]]:
            raise LayoutError(f"{name} is a {device['kind']}, band {band} takes {kinds[band]}")
        if dummy:
            rows[band].append({"name": f"~{name}", "device": device, "dummy": True,
                               "w": device["w"] / device["ng"], "ng": 1})
            continue
        w, ng = split_of[name][used[name]]
        used[name] += 1
        rows[band].append({"name": name, "device": device, "dummy": False,
                           "w": w, "ng": ng})
    return rows


#-----------------------------------------------------------------
# Drawing helpers
#-----------------------------------------------------------------
def dbu(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(
            db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit library made no {name} for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(),
                                          db.Trans(db.Point(dbu(x), dbu(y)))))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return [box_um(p.bbox()) for p in region.merged().each()]

    def via_array(self, via, x0, y0, x1, y1, size=VIA, space=VIA_SPACE, margin=0.05):
        """Fills a metal overlap with as many cuts as fit."""
        points = []
        for low, high in ((x0 + margin, x1 - margin), (y0 + margin, y1 - margin)):
            count = max(1, int((high - low - size) // (size + space)) + 1)
            span = count * size + (count - 1) * space
            start = (low + high - span) / 2
            points.append([start + i * (size + space) for i in range(count)])
        for x in points[0]:
            for y in points[1]:
                self.box(via, grid(x), grid(y), grid(x) + size, grid(y) + size)

    def via1(self, x, y):
        """Via1 from a vertical Metal1 lane onto a horizontal Metal2 track."""
        self.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def stack(self, x, y, bottom, top, half=0.3):
        """Square via stack from Metal(bottom) to Metal(top) with pads."""
        for level in range(bottom, top + 1):
            self.box(f"Metal{level}", x - half, y - half, x + half, y + half)
        for level in range(bottom, top):
            self.via_array(f"Via{level}", x - half, y - half, x + half, y + half)


def box_um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


#-----------------------------------------------------------------
# Devices
#-----------------------------------------------------------------
def size_text(value):
    return f"{round(value, 4):g}u"


class Element:
    """One placed PCell with its terminals in local coordinates."""

    def __init__(self, canvas, part, supply):
        self.name = part["name"]
        device = part["device"]
        self.kind = device["kind"]
        self.down = []
        self.up = []
        self.drawn = []
        nets = [supply] * 4 if part["dummy"] else device["nets"]

        if self.kind in ("nmos", "pmos"):
            if not part["dummy"] and nets[3] != SUPPLY[self.kind]:
                raise LayoutError(f"{self.name}: body on {nets[3]}, only {SUPPLY[self.kind]} is drawn")
            finger = part["w"] / part["ng"]
            if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise LayoutError(f"{self.name}: a finger of {finger}u is off the 10 nm grid")
            self.cell = canvas.pcell(self.kind, model=device["model"], w=size_text(part["w"]),
                                     l=size_text(device["l"]), ng=str(part["ng"]))
            self.mos(canvas, nets)
        elif self.kind == "rppd":
            self.cell = canvas.pcell("rppd", w=size_text(device["w"]),
                                     l=size_text(device["l"]), b=str(device["b"]))
            pads = sorted(canvas.shapes_of(self.cell, "Metal1"), key=lambda b: b[1])
            if len(pads) != 2:
                raise LayoutError(f"{self.name}: a bent rppd is not drawn here")
            low, high = pads
            self.down.append(((low[0] + low[2]) / 2, low[1], nets[0]))
            self.up.append(((high[0] + high[2]) / 2, high[3], nets[1]))
        else:
            self.cell = canvas.pcell("cmim", w=size_text(device["w"]), l=size_text(device["l"]))
            self.plates = nets

        left, bottom, right, top = box_um(self.cell.bbox())
        self.box = [left, bottom, right, top]
        for x0, y0, x1, y1 in self.drawn:
            self.box = [min(self.box[0], x0), min(self.box[1], y0),
                        max(self.box[2], x1), max(self.box[3], y1)]
        for x, y, _ in self.up:
            self.box[3] = max(self.box[3], y)
        for x, y, _ in self.down:
            self.box[1] = min(self.box[1], y)

    def mos(self, canvas, nets):
        drain, gate, source = nets[0], nets[1], nets[2]
        active = canvas.shapes_of(self.cell, "Activ")[0]
        top = active[3]
        strips = sorted((b for b in canvas.shapes_of(self.cell, "Metal1")
                         if b[3] - b[1] > 0.1 and b[1] < top and b[3] > active[1]),
                        key=lambda b: b[0])
        fingers = sorted(canvas.shapes_of(self.cell, "GatPoly"), key=lambda b: b[0])
        for i, strip in enumerate(strips):
            self.down.append(((strip[0] + strip[2]) / 2, strip[1], source if i % 2 == 0 else drain))

        # gate bar over the finger tops
        self.gate_poly = [(f[0], top, f[2], top + 0.54) for f in fingers]
        self.gate_poly.append((fingers[0][0] - 0.1, top + 0.18, fingers[-1][2] + 0.1, top + 0.54))
        centres = [(f[0] + f[2]) / 2 for f in fingers]
        self.gate_contacts = [(c - 0.08, top + 0.28, c + 0.08, top + 0.44) for c in centres]
        self.gate_metal = (centres[0] - 0.2, top + 0.23, centres[-1] + 0.2, top + 0.49)
        self.drawn = self.gate_poly + [self.gate_metal]
        self.up.append(((centres[0] + centres[-1]) / 2, top + 0.49, gate))

    def draw(self, canvas, x, y):
        self.x, self.y = x, y
        canvas.place(self.cell, x, y)
        if self.kind in ("nmos", "pmos"):
            for x0, y0, x1, y1 in self.gate_poly:
                canvas.box("GatPoly", x + x0, y + y0, x + x1, y + y1)
            for x0, y0, x1, y1 in self.gate_contacts:
                canvas.box("Cont", x + x0, y + y0, x + x1, y + y1)
            x0, y0, x1, y1 = self.gate_metal
            canvas.box("Metal1", x + x0, y + y0, x + x1, y + y1)


#-----------------------------------------------------------------
# Bands
#-----------------------------------------------------------------
class Tracks:
    """Horizontal Metal2 tracks, one for each net of a channel."""

    def __init__(self, nets, first, shield=None):
        self.y = {}
        self.width = {}
        self.shields = []
        y = first
        previous = None
        for net in nets:
            if previous is not None:
                y += previous + TRACK_SPACE
            if net is None:
                self.shields.append((shield, y))
            else:
                self.y[net] = y
                self.width[net] = TRACK
            previous = TRACK
        self.top = y + (previous or 0) / 2


def first_seen(items):
    order = []
    for _, _, net in items:
        if net not in order:
            order.append(net)
    return order


def arrange(nets):
    """Channel order: mirrored pairs, other nets, phases.

    A left net and a right net alternate, so that two tracks running
    out to the same side never lie next to each other. None marks a
    supply track between groups.
    """
    pairs, shared, clocks = [], [], []
    for net in nets:
        if net in LEFT or net in RIGHT:
            if net not in pairs:
                first = net if net in LEFT else RIGHT[net]
                pairs += [n for n in (first, LEFT[first]) if n in nets]
        elif net in CLOCKS:
            clocks.append(net)
        else:
            shared.append(net)
    order = []
    for group in (pairs, shared, clocks):
        if group and order:
            order.append(None)
        order += group
    return order


def lay_band(canvas, name, kind, ties, parts, base, runs, wells):
    """Draws one band from its bottom edge and returns its top edge."""
    supply = SUPPLY.get(kind)
    elements = [Element(canvas, part, supply) for part in parts]

    # x placement, centred on x = 0
    gaps = []
    for left, right in zip(elements, elements[1:]):
        if kind == "cap":
            gaps.append(GAP_CAP)
        elif left.kind == right.kind:
            gaps.append(GAP_MOS)
        else:
            gaps.append(GAP_OTHER)
    width = sum(e.box[2] - e.box[0] for e in elements) + sum(gaps)
    x = -width / 2
    origins = []
    for element, gap in zip(elements, gaps + [0]):
        origins.append(grid(x - element.box[0]))
        x += element.box[2] - element.box[0] + gap
    left_edge = origins[0] + elements[0].box[0] - TIE_REACH
    right_edge = origins[-1] + elements[-1].box[2] + TIE_REACH

    # ties and the source-drain channel
    tie_top = base
    if ties == "ptap":
        tie = canvas.pcell("ptap1", w=size_text(right_edge - left_edge), l="0.6u")
        tie_y, tie_top = base + 0.3, base + 0.6
    elif ties == "ntap":
        tie = canvas.pcell("ntap1", w=size_text(right_edge - left_edge), l="1u")
        tie_y, tie_top = base + 0.5, base + 1.0
    if ties != "none":
        canvas.place(tie, grid(left_edge), base)

    shield = supply or "vss"
    if kind == "cap":
        down = [(0, 0, net) for e in elements for net in e.plates]
        channel = Tracks(arrange(first_seen(down)), base + TRACK / 2, shield)
    elif ties == "none":
        down = [(x, y, net) for e in elements for x, y, net in e.down]
        channel = Tracks(arrange(first_seen(down)), base + TRACK / 2, shield)
    else:
        down = [(x, y, net) for e in elements for x, y, net in e.down]
        nets = [n for n in first_seen(down) if n != supply]
        channel = Tracks(arrange(nets), tie_top + 0.55, shield)
        channel.y[supply] = tie_y
        channel.width[supply] = POWER_TRACK
        channel.top = max(channel.top, tie_top)
    add_shields(channel, left_edge, right_edge, runs)

    # device row
    row = grid(channel.top + 0.6 - min(e.box[1] for e in elements))
    if kind == "cap":
        row = grid(channel.top + 5.4)
    for element, x in zip(elements, origins):
        element.draw(canvas, x, row)

    if kind == "cap":
        for element in elements:
            draw_cap_terminals(canvas, element, channel, runs)
        return row + max(e.box[3] for e in elements)

    # source and drain lanes down to their tracks
    for element in elements:
        for x, y, net in element.down:
            x, y = element.x + x, element.y + y
            if net == supply and ties != "none":
                canvas.box("Metal1", x - STRAP / 2, tie_y, x + STRAP / 2, y + 0.05)
                continue
            track = channel.y[net]
            canvas.box("Metal1", x - STRAP / 2, track, x + STRAP / 2, y + 0.05)
            canvas.via1(x, track)
            runs.append((net, track, channel.width[net], x))

    # tie vias in the gaps and past the ends
    if ties != "none":
        spots = [left_edge + 0.8, right_edge - 0.8]
        for left, right in zip(elements, elements[1:]):
            spots.append((left.x + left.box[2] + right.x + right.box[0]) / 2)
        for x in spots:
            canvas.via_array("Via1", x - 0.3, tie_y - 0.15, x + 0.3, tie_y + 0.15, margin=0.0)
            runs.append((supply, tie_y, POWER_TRACK, x))
        runs.append((supply, tie_y, POWER_TRACK, left_edge))
        runs.append((supply, tie_y, POWER_TRACK, right_edge))

    # gate channel and lanes up to it
    up = [(e.x + x, e.y + y, net) for e in elements for x, y, net in e.up]
    gates = Tracks(arrange(first_seen(up)), max(e.y + e.box[3] for e in elements) + 0.6, shield)
    add_shields(gates, left_edge, right_edge, runs)
    for x, y, net in up:
        track = gates.y[net]
        canvas.box("Metal1", x - STRAP / 2, y - 0.05, x + STRAP / 2, track)
        canvas.via1(x, track)
        runs.append((net, track, gates.width[net], x))

    if kind == "pmos":
        wells.append((left_edge - 0.3, base - BAND_GAP / 2, right_edge + 0.3, gates.top))
    return gates.top


def add_shields(channel, left, right, runs):
    """Supply tracks between the pairs and the rest of a channel."""
    for net, y in channel.shields:
        runs += [(net, y, TRACK, left), (net, y, TRACK, right)]


def draw_cap_terminals(canvas, element, channel, runs):
    """Both plates of a cap_cmim brought down on Metal4 to their tracks."""
    top_net, bottom_net = element.plates
    x0, y0 = element.x, element.y
    size = element.box[2] - element.box[0] - 1.2
    if size < 6.0:
        raise LayoutError(f"{element.name}: too small to take both plate taps")

    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island
    xt = grid(x0 + size * 0.25)
    canvas.box("TopMetal1", xt - 1.1, y0 - 4.4, xt + 1.1, y0 + 1.0)
    canvas.box("Metal5", xt - 0.8, y0 - 4.8, xt + 0.8, y0 - 3.2)
    canvas.via_array("TopVia1", xt - 0.8, y0 - 4.0, xt + 0.8, y0 - 3.2,
                     size=TOP_VIA, space=TOP_VIA, margin=0.1)

    # bottom plate: Metal5 tab
    xb = grid(x0 + size * 0.75)
    canvas.box("Metal5", xb - 0.8, y0 - 4.8, xb + 0.8, y0 - 0.3)

    for x, net in ((xt, top_net), (xb, bottom_net)):
        canvas.box("Metal4", x - 0.4, channel.y[net] - 0.3, x + 0.4, y0 - 4.2)
        canvas.via_array("Via4", x - 0.4, y0 - 4.8, x + 0.4, y0 - 4.2)
        canvas.stack(x, channel.y[net], 3, 4)
        width = channel.width[net]
        canvas.via_array("Via2", x - 0.3, channel.y[net] - width / 2,
                         x + 0.3, channel.y[net] + width / 2)
        runs.append((net, channel.y[net], channel.width[net], x))


#-----------------------------------------------------------------
# Tracks and trunks
#-----------------------------------------------------------------
RISER_PITCH = 0.60
RISER_GAP   = 1.20     # between risers that run side by side


def place_risers(canvas, tracks, nets, reach):
    """A Metal3 riser column for each inner net, mirrored for pairs."""
    metal3 = db.Region(canvas.cell.begin_shapes_rec(canvas.index["Metal3"]))
    blocked = [box_um(b.bbox()) for b in metal3.each()]
    taken = []

    def span(net):
        ys = [y for (n, y) in tracks if n == net]
        return min(ys) - 0.3, max(ys) + 0.3

    def free(x, low, high):
        if abs(x) > reach:
            return False
        for x0, y0, x1, y1 in blocked:
            if x0 - 0.45 < x < x1 + 0.45 and y0 - 0.3 < high and low < y1 + 0.3:
                return False
        for other, other_low, other_high in taken:
            if abs(other - x) < RISER_GAP - 1e-6 and other_low < high and low < other_high:
                return False
        return True

    def centre(net):
        spans = [(lo + hi) / 2 for (n, _), (lo, hi, _) in tracks.items() if n == net]
        return sum(spans) / len(spans)

    columns = {}
    done = set()
    for net in nets:
        if net in done:
            continue
        if net in LEFT or net in RIGHT:
            first = net if net in LEFT else RIGHT[net]
            second = LEFT[first]
            low = min(span(first)[0], span(second)[0])
            high = max(span(first)[1], span(second)[1])
            start = max(1, round(abs(centre(first)) / RISER_PITCH))
            order = sorted(range(1, 400), key=lambda k: (abs(k - start), k))
            for k in order:
                x = k * RISER_PITCH
                if free(-x, low, high) and free(x, low, high):
                    break
            else:
                raise LayoutError(f"no free riser column for {first} and {second}")
            columns[first], columns[second] = [(-x, TRACK)], [(x, TRACK)]
            taken += [(-x, low, high), (x, low, high)]
            done |= {first, second}
        else:
            low, high = span(net)
            start = round(centre(net) / RISER_PITCH)
            order = sorted(range(-400, 400), key=lambda k: (abs(k - start), k))
            for k in order:
                if free(k * RISER_PITCH, low, high):
                    break
            else:
                raise LayoutError(f"no free riser column for {net}")
            columns[net] = [(k * RISER_PITCH, TRACK)]
            taken.append((k * RISER_PITCH, low, high))
            done.add(net)
    return columns


def draw_wiring(canvas, runs, ports, extent):
    """Draws each track and joins a net's tracks on Metal3.

    Ports are joined on trunks outside the devices, where their pins
    are. Inner nets are joined on risers among the devices, so that
    switched and high-impedance nodes stay short.
    """
    tracks = {}
    for net, y, width, x in runs:
        key = (net, y)
        low, high, _ = tracks.get(key, (x, x, width))
        tracks[key] = (min(low, x), max(high, x), width)

    nets = []
    for net, _ in tracks:
        if net not in nets:
            nets.append(net)
    for net in nets:
        partner = LEFT.get(net) or RIGHT.get(net)
        if partner and partner not in nets:
            raise LayoutError(f"{net} has no mirror net {partner} to route against")
    trunked = [n for n in nets if n in ports or sum(1 for k in tracks if k[0] == n) > 1]
    reach = max(-extent[0], extent[1])
    inner_nets = [n for n in trunked if n not in ports or n in LOCAL_PORTS]
    columns = place_risers(canvas, tracks, inner_nets, reach)

    # trunk columns, mirrored about x = 0, each with a shield outside it
    slots = [(net, LEFT.get(net, net)) for net in trunked
             if net in ports and net not in SUPPLY.values() and net not in RIGHT
             and net not in LOCAL_PORTS]
    pitch = TRACK + TRACK_SPACE
    inner = reach + 1.0
    shields = []
    for index, (first, second) in enumerate(slots):
        x = inner + 2 * index * pitch + TRACK / 2
        columns[first] = [(-x, TRACK)]
        columns[second] = columns.get(second, []) + [(x, TRACK)]
        shields += [-(x + pitch), x + pitch]
    outer = inner + 2 * len(slots) * pitch - TRACK_SPACE + 0.6
    for net in [n for n in trunked if n in SUPPLY.values()]:
        x = outer + POWER_TRUNK / 2
        columns[net] = [(-x, POWER_TRUNK), (x, POWER_TRUNK)]
        outer += POWER_TRUNK + 0.6

    for (net, y), (low, high, width) in tracks.items():
        xs = [low - 0.2, high + 0.2]
        for x, trunk_width in columns.get(net, []):
            xs += [x - trunk_width / 2, x + trunk_width / 2]
        low, high = min(xs), max(xs)
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        canvas.box("Metal2", low, y - width / 2, high, y + width / 2)

    for net, trunks in columns.items():
        ys = [y for (n, y) in tracks if n == net]
        ys.append(min(ys) + 2.0)
        for x, width in trunks:
            canvas.box("Metal3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
            for (n, y), (_, _, track_width) in tracks.items():
                if n == net:
                    canvas.via_array("Via2", x - width / 2, y - track_width / 2,
                                     x + width / 2, y + track_width / 2)
        if net in ports:
            x, width = trunks[0]
            top = max(ys) + 0.3
            canvas.box("Metal3.pin", x - width / 2, top - 1.0, x + width / 2, top)
            canvas.label("Metal3.label", net, x, top - 0.5)

    # vss shields between trunks
    bottom = min(y for (_, y) in tracks)
    top = max(y for (_, y) in tracks)
    for x in shields:
        canvas.box("Metal3", x - TRACK / 2, bottom - 0.3, x + TRACK / 2, top + 0.3)
        for (net, y), (_, _, track_width) in tracks.items():
            if net == "vss":
                canvas.via_array("Via2", x - TRACK / 2, y - track_width / 2,
                                 x + TRACK / 2, y + track_width / 2)

    # ports the core passes through unused
    for net in ports:
        if net not in columns:
            x = -(outer + TRACK / 2)
            outer += pitch
            canvas.box("Metal3", x - TRACK / 2, bottom, x + TRACK / 2, bottom + 2.0)
            canvas.box("Metal3.pin", x - TRACK / 2, bottom, x + TRACK / 2, bottom + 2.0)
            canvas.label("Metal3.label", net, x, bottom + 1.0)


#-----------------------------------------------------------------
# Main
#-----------------------------------------------------------------
def build(out):
    ports, devices = read_devices(SCHEMATIC)
    rows = resolve_bands(devices)

    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("core")
    canvas = Canvas(layout, core)

    runs = []
    wells = []
    base = 0.0
    previous = None
    for name, kind, ties, _ in BANDS:
        if not rows[name]:
            print(f"band {name}: no device in the cells, left out")
            continue
        if previous is not None and {previous, kind} == {"nmos", "pmos"}:
            base += WELL_GAP
        top = lay_band(canvas, name, kind, ties, rows[name], grid(base), runs, wells)
        base = grid(top + BAND_GAP)
        previous = kind

    # one well over every pmos band, so that the generated buried
    # layer has no notch between bands (NBL.b)
    if wells:
        canvas.box("NWell", min(w[0] for w in wells), min(w[1] for w in wells),
                   max(w[2] for w in wells), max(w[3] for w in wells))

    bbox = core.bbox()
    draw_wiring(canvas, runs, ports, (bbox.left / 1000, bbox.right / 1000))

    bbox = core.bbox()
    canvas.box("prBoundary", bbox.left / 1000, bbox.bottom / 1000,
               bbox.right / 1000, bbox.top / 1000)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{out}: {len(devices)} devices, {bbox.width() / 1000:.1f} x "
          f"{bbox.height() / 1000:.1f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "gds" / "core.gds")
    args = parser.parse_args()
    try:
        build(args.out)
    except LayoutError as error:
        sys.exit(f"core.py: {error}")


# The kit library writes helper files under fixed names in the temp
# folder, so each run takes a folder of its own before importing it.
os.environ["TMPDIR"] = tempfile.mkdtemp(prefix="core_layout_")
tempfile.tempdir = None
atexit.register(shutil.rmtree, os.environ["TMPDIR"], True)
kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

if __name__ == "__main__":
    main()
