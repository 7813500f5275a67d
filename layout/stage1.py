import argparse
import hashlib
import json
import math
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# via, its size, and the pads it needs below and above
CUTS = {
    "m1": ("via1", 0.19, 0.4, 0.4), "m2": ("via2", 0.19, 0.4, 0.4), "m3": ("via3", 0.19, 0.4, 0.4),
    "m4": ("via4", 0.19, 0.4, 0.4), "m5": ("tv1", 0.42, 0.7, 1.7), "tm1": ("tv2", 0.9, 2.0, 2.0),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT DEVICES

LOADED = {}


def pcell(kind, build, **params):
    """A kit PCell drawn by KLayout, one run for each size, kept under build/gds/pcells."""
    key = hashlib.sha1(json.dumps([kind, params], sort_keys=True).encode()).hexdigest()[:10]
    name = f"{kind}_{key}"
    if name in LOADED:
        return LOADED[name]
    path = build / "pcells" / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"kind={kind}",
                        "-rd", f"params={json.dumps(params)}", "-rd", f"out={path}", "-rd", f"name={name}"],
                       check=True, env=environment, capture_output=True)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    # The PCells' own net texts would name nets in Magic, so only our labels stay.
    cell.remove(*cell.labels)
    LOADED[name] = cell
    return cell


# NETLISTS

def read_subcircuit(path, name, ports, prefix="dc_", others=()):
    """MOS rows, pseudores instances and groups of cap_cmim units of a hand-written subcircuit,
    flattened through the subcircuits that its file defines. Ports take the nets in ports and
    inner nets get the prefix."""
    definitions, current = {}, None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            current = definitions[words[1]] = (words[2:], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current and words[0].upper().startswith("X"):
            current[1].append(words)
    mos, resistors, caps = [], [], {}

    def flatten(cell, nets, prefix):
        inner, lines = definitions[cell]
        names = dict(zip(inner, nets))
        for words in lines:
            values = {key: value.rstrip("u") for key, _, value in (word.partition("=") for word in words if "=" in word)}
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals.pop()
            terminals = [names.get(net, f"{prefix}{net}") for net in terminals]
            if model in definitions:
                flatten(model, terminals, f"{prefix}{words[0]}_")
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                mos.append((f"{prefix}{words[0]}", model, float(values["w"]), float(values["l"]), int(values.get("ng", 1)), *terminals))
            elif model == "pseudores":
                resistors.append(dict(zip(("a", "b", "ref", "vbp"), terminals[:4])))
            elif model == "cap_cmim":
                key = (float(values["w"]), terminals[0], terminals[1])
                caps[key] = caps.get(key, 0) + 1
            elif model != "cparasitic" and model not in others:
                raise RuntimeError(f"{cell} holds {model}, which the script does not draw")

    flatten(name, ports, prefix)
    return mos, resistors, [(count, side, top, base) for (side, top, base), count in caps.items()]


class Drawing:
    def __init__(self, name, build):
        self.cell = gdstk.Cell(name)
        self.build = build
        self.devices = {}
        self.columns = []  # (x, bottom, top) of each Metal3 riser

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, metal, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal][0], texttype=25))

    def via(self, x, y, low, high):
        """Cuts from metal low up to metal high at one place, with their pads."""
        for metal in METALS[METALS.index(low):METALS.index(high)]:
            cut, size, below, above = CUTS[metal]
            upper = METALS[METALS.index(metal) + 1]
            self.box(cut, x, y, size)
            self.box(metal, x, y, below)
            self.box(upper, x, y, above)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))

    def free_column(self, left, right, bottom, top, start=None):
        """A Metal3 riser position inside [left, right] that keeps clear of the others over [bottom, top]."""
        bottom, top = sorted((bottom, top))
        candidates = [snap(left + 0.3 + 0.5 * n) for n in range(int((right - left - 0.6) / 0.5) + 1)]
        if start is not None:
            candidates.sort(key=lambda x: abs(x - start))
        for x in candidates:
            if all(abs(x - other) >= 0.8 or top < low - 0.5 or bottom > high + 0.5 for other, low, high in self.columns):
                self.columns.append((x, bottom, top))
                return x
        raise RuntimeError(f"no free riser between x = {left} and {right}")


# TRANSISTORS

class Mos:
    """A kit MOS with its gates joined above the channel and its sources and drains on Metal2 below."""

    def __init__(self, drawing, name, model, w, l, ng, x, y, nets, width=None):
        self.name, self.nets = name, nets
        finger = round(w / ng * 1000)
        if finger < 150 or finger < 300 and finger % 10:
            raise ValueError(f"{name}: fingers of {finger} nm, which the kit's PCell draws without contacts")
        self.device = pcell("pmos" if model == "sg13_lv_pmos" else "nmos", drawing.build,
                            w=f"{w}u", l=f"{l}u", ng=str(ng))
        drawing.place(self.device, x, y)
        polygons = self.device.polygons
        activ = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == LAYER["activ"]]
        poly = sorted(p.bounding_box() for p in polygons if (p.layer, p.datatype) == LAYER["poly"])
        metal = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == LAYER["m1"]]
        stripes = sorted({round((a[0] + b[0]) / 2, 3) for a, b in metal})
        self.left = x + min(a[0] for a, b in activ)
        self.right = x + max(b[0] for a, b in activ)
        fingers = sorted({(round(a[0], 3), round(b[0], 3)) for a, b in poly})
        poly_top = y + max(b[1] for a, b in poly)
        self.poly_top = poly_top
        span = (self.left - 0.2, max(self.right + 0.2, self.left - 0.2 + (width or 0)))
        self.span = span

        # GATES
        # The bar runs 0.1 um past the outer fingers, so a contact on a short finger stays enclosed.
        bar = (x + fingers[0][0] - 0.1, x + fingers[-1][1] + 0.1)
        drawing.rect("poly", bar[0], poly_top - 0.01, bar[1], poly_top + 0.5)
        gate_y = poly_top + 0.28
        drawing.rect("m1", bar[0], gate_y - 0.15, bar[1], gate_y + 0.15)
        for a, b in fingers:
            count = max(1, int((b - a - 0.6) / 5) + 1)
            step = (b - a) / count
            for n in range(count):
                drawing.box("cont", x + a + step * (n + 0.5), gate_y, 0.16)
        drawing.rect("m2", span[0], gate_y - 0.15, span[1], gate_y + 0.15)
        reach = x + fingers[-1][1] - (x + fingers[0][0])
        for n in range(max(1, int(reach / 2))):
            drawing.box("via1", x + fingers[0][0] + reach * (n + 0.5) / max(1, int(reach / 2)), gate_y, 0.19)
        self.buses = {"g": (gate_y, *span)}

        # SOURCES AND DRAINS
        bottom = y + min(a[1] for a, b in metal)
        for n, stripe in enumerate(stripes):
            level = y - 2.0 if n % 2 == 0 else y - 1.0
            drawing.rect("m1", x + stripe - 0.08, level, x + stripe + 0.08, bottom + 0.1)
            drawing.box("m1", x + stripe, level, 0.29)
            drawing.box("via1", x + stripe, level, 0.19)
        self.buses["s"] = (y - 2.0, *span)
        self.buses["d"] = (y - 1.0, *span)
        for level in (y - 2.0, y - 1.0):
            drawing.rect("m2", span[0], level - 0.15, span[1], level + 0.15)
        drawing.devices[name] = self


def tap(drawing, kind, left, right, y):
    """A well or substrate tie on Activ, 1 um high, with its Metal2 bus; returns the bus."""
    drawing.rect("activ", left, y, right, y + 1.0)
    if kind == "p":
        drawing.rect("psd", left - 0.1, y - 0.1, right + 0.1, y + 1.1)
    count = int((right - left - 0.3) / 0.5)
    for n in range(count):
        drawing.box("cont", left + 0.3 + 0.5 * n, y + 0.5, 0.16)
    drawing.rect("m1", left + 0.1, y + 0.1, right - 0.1, y + 0.9)
    drawing.rect("m2", left + 0.1, y + 0.35, right - 0.1, y + 0.65)
    for n in range(int((right - left - 0.6) / 2) + 1):
        drawing.box("via1", left + 0.4 + 2 * n, y + 0.5, 0.19)
    return (y + 0.5, left + 0.1, right - 0.1)


def risers(channel, devices, taps):
    """Every bus to its track, the narrowest buses first, so the wide ones take what is left."""
    wanted = [(device.nets[terminal], device.buses[terminal]) for device in devices
              for terminal in ("s", "d", "g")] + list(taps)
    for net, bus in sorted(wanted, key=lambda pair: pair[1][2] - pair[1][1]):
        channel.join(net, bus)


def well_row(drawing, x, y, groups, kind="n", gap=2.0, width=5.0):
    """Devices left to right from x, a group to each well (or one substrate tie), with the tie above."""
    taps = []
    for net, specs in groups:
        left, group = x, []
        for name, model, w, l, ng, d, g, s, b in specs:
            device = Mos(drawing, name, model, w, l, ng, x, y, {"d": d, "g": g, "s": s}, width=width)
            group.append(device)
            x = device.span[1] + gap
        right = x - gap
        tap_y = max(device.poly_top for device in group) + 1.2
        taps.append((net, tap(drawing, kind, left, right, tap_y)))
        if kind == "n":
            drawing.rect("nwell", left - 0.8, y - 0.5, right + 0.8, tap_y + 1.5)
        x += 3.0
    return taps, x


# CHANNEL

class Channel:
    """Horizontal Metal4 tracks, one a net, reached by Metal3 risers from the Metal2 buses."""

    def __init__(self, drawing, nets, bottom):
        self.drawing = drawing
        self.tracks = {net: bottom + n for n, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}

    def join(self, net, bus, start=None, from_metal="m2"):
        """A riser from a bus (y, left, right) on from_metal to the net's track."""
        y, left, right = bus
        track = self.tracks[net]
        x = self.drawing.free_column(left, right, y, track, start)
        if from_metal != "m3":
            low, high = sorted((from_metal, "m3"), key=METALS.index)
            self.drawing.via(x, y, low, high)
        self.drawing.rect("m3", x - 0.15, min(y, track) - 0.15, x + 0.15, max(y, track) + 0.15)
        self.drawing.via(x, track, "m3", "m4")
        self.reach[net].append(x)
        return x

    def finish(self, labels=()):
        for net, xs in self.reach.items():
            if xs:
                left, right = min(xs) - 0.5, max(xs) + 0.5
                if net in labels:
                    left -= 3
                self.drawing.rect("m4", left, self.tracks[net] - 0.15, right, self.tracks[net] + 0.15)
                if net in labels:
                    self.drawing.label(labels[net], "m4", left + 1, self.tracks[net])


# STAGE 1 FEEDBACK NETWORK

UNIT_PITCH = 28.0
ARRAY = 22
C2_UNITS = {(10, 10), (11, 10), (10, 11), (11, 11)}
LOAD_ROW = 22  # load units a row
LOAD_PITCH = 16.0

PSEUDORES_WELLS = [("vdd", ["XPM", "XPF", "XPN"]), ("mid1", ["XB", "XC"]), ("top2", ["XF", "XX"]),
                   ("low2", ["XY"]), ("ref", ["XA"]), ("a", ["XE1"]), ("b", ["XE2"])]
PSEUDORES_NMOS = ["XND", "XNA", "XNC", "XNY"]
# The summing node's track lies at the channel's edge beside vss, away from out.
PSEUDORES_TRACKS = ["a", "vss", "vdd", "vbp", "ref", "mid1", "top2", "nref", "low1", "gate1", "low2", "gate2", "m", "b"]


def pseudores_block(drawing, x, y, ports, prefix=""):
    """One pseudores from its NMOS row at y up to its PMOS row; ports names the nets of a, b, ref and vbp."""
    rows = read_subcircuit(ROOT / "ip" / "pseudores.spice", "pseudores", ["a", "b", "ref", "vbp", "vdd", "vss"], "")[0]
    specs = {row[0]: row for row in rows}

    def net(name):
        return ports.get(name, name if name in ("vdd", "vss") else prefix + name)

    def spec(name):
        row = specs[name]
        return (prefix + name, *row[1:5], *(net(terminal) for terminal in row[5:]))

    channel = Channel(drawing, [net(name) for name in PSEUDORES_TRACKS], y + 4.5)
    before = set(drawing.devices)
    taps, right = well_row(drawing, x, y + 21.0, [(net(well), [spec(name) for name in names]) for well, names in PSEUDORES_WELLS])
    substrate, right_n = well_row(drawing, x, y, [("vss", [spec(name) for name in PSEUDORES_NMOS])], kind="p")
    devices = [device for name, device in drawing.devices.items() if name not in before]
    return channel, devices, taps + substrate * 2, max(right, right_n)


def feedback_array(drawing, bottom):
    """C1, C2 and the dummy ring as one 22 x 22 array of 1 pF units."""
    unit = pcell("cmim", drawing.build, w="25.8u", l="25.8u")
    last = ARRAY - 1
    corners = {(0, 0), (0, last), (last, 0), (last, last)}

    def role(i, j):
        if (i, j) in corners:
            return "corner"
        if i in (0, last) or j in (0, last):
            return "dummy"
        return "c2" if (i, j) in C2_UNITS else "c1"

    for i in range(ARRAY):
        for j in range(ARRAY):
            drawing.place(unit, UNIT_PITCH * i, bottom + UNIT_PITCH * j)

    # TOP PLATES
    # Neighbours of one role are strapped on TopMetal1 at mid-edge, so C1 forms a mesh,
    # the four C2 units a block at the centre and each side of the ring a row of dummies.
    for i in range(ARRAY):
        for j in range(ARRAY):
            x, y = UNIT_PITCH * i, bottom + UNIT_PITCH * j
            if i < last and role(i, j) == role(i + 1, j) and role(i, j) != "corner" and (role(i, j) != "dummy" or j in (0, last)):
                drawing.rect("tm1", x + 25.4, y + 10.9, x + UNIT_PITCH + 0.4, y + 14.9)
                if role(i, j) == "dummy":
                    drawing.box("tv1", x + 26.9, y + 12.9, 0.42)
            if j < last and role(i, j) == role(i, j + 1) and role(i, j) != "corner" and (role(i, j) != "dummy" or i in (0, last)):
                drawing.rect("tm1", x + 10.9, y + 25.4, x + 14.9, y + UNIT_PITCH + 0.4)
                if role(i, j) == "dummy":
                    drawing.box("tv1", x + 12.9, y + 26.9, 0.42)

    # BOTTOM PLATES
    # C1 and C2 share sum as their bottom plate, one Metal5 sheet under the inner 20 x 20
    # units. Each side of the ring has a strip that the TopVia1 ties above join to its top plates.
    inner, outer = UNIT_PITCH - 0.6, UNIT_PITCH * last - 1.6
    drawing.rect("m5", inner, bottom + inner, outer, bottom + outer)
    for low, high in ((-0.6, 26.4), (UNIT_PITCH * last - 0.6, UNIT_PITCH * last + 26.4)):
        drawing.rect("m5", inner, bottom + low, outer, bottom + high)
        drawing.rect("m5", low, bottom + inner, high, bottom + outer)

    # CORNERS
    # The four corner units are C1, since 404 units leave 80 for the ring. Each is joined to
    # its diagonal neighbour on TopMetal2 (top plate) and on Metal4 (bottom plate), and the
    # ring's two sides meet under it on Metal4.
    span = UNIT_PITCH * last + 25.8
    for i, j in corners:
        def at(u, v):
            return (u if i == 0 else span - u, bottom + (v if j == 0 else span - v))

        def area(layer, u0, v0, u1, v1):
            (x0, y0), (x1, y1) = at(u0, v0), at(u1, v1)
            drawing.rect(layer, x0, y0, x1, y1)

        for u, v in ((18.0, 18.0), (36.0, 36.0)):
            drawing.via(*at(u, v), "tm1", "tm2")
        area("tm2", 16.0, 16.0, 38.0, 38.0)
        for u, v in ((26.1, 26.1), (27.7, 27.7)):
            drawing.via(*at(u, v), "m4", "m5")
        area("m4", 25.9, 25.9, 27.9, 27.9)
        for u, v in ((27.7, 5.0), (5.0, 27.7)):
            drawing.via(*at(u, v), "m4", "m5")
        area("m4", 4.8, 4.8, 27.9, 5.2)
        area("m4", 4.8, 4.8, 5.2, 27.9)


# GATE CURRENT RETURN (stage1_dcpath)

def dcpath_instance():
    """The nets on the feedback cell's instance of stage1_dcpath, if it has one."""
    for line in (ROOT / "ip" / "stage1_feedback.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("X") and words[-1] == "stage1_dcpath":
            return words[1:-1]
    return None


def dcpath_block(drawing, x, y, rows, caps):
    """The servo's own devices: NMOS row at y, channel, PMOS in one n-well for each well net."""
    nets = list(dict.fromkeys(["sum", "vss", "vdd"] + [net for row in rows for net in row[5:]] + [net for group in caps for net in group[2:4]]))
    channel = Channel(drawing, nets, y + 4.5)
    before = set(drawing.devices)
    pmos = [row for row in rows if row[1] == "sg13_lv_pmos"]
    wells = list(dict.fromkeys(row[8] for row in pmos))
    taps, right = well_row(drawing, x, y + 4.5 + len(nets) + 4.0, [(well, [row for row in pmos if row[8] == well]) for well in wells])
    substrate, right_n = well_row(drawing, x, y, [("vss", [row for row in rows if row[1] == "sg13_lv_nmos"])], kind="p")
    devices = [device for name, device in drawing.devices.items() if name not in before]
    return channel, devices, taps + substrate, max(right, right_n)


def link(drawing, net, channels, start):
    """One Metal3 riser through the tracks of a net in several channels."""
    levels = [channel.tracks[net] for channel in channels]
    x = drawing.free_column(0.0, 800.0, min(levels), max(levels), start)
    drawing.rect("m3", x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)
    for channel in channels:
        drawing.via(x, channel.tracks[net], "m3", "m4")
        channel.reach[net].append(x)


def cap_block(drawing, x, y, count, side, columns):
    """Units of cap_cmim in columns from (x, y); returns the Metal5 buses of the top and bottom plates and the height."""
    unit = pcell("cmim", drawing.build, w=f"{side}u", l=f"{side}u")
    pitch, middle = side + 2.2, side / 2
    rows = -(-count // columns)
    for n in range(count):
        i, j = n % columns, n // columns
        ux, uy = x + pitch * i, y + pitch * j
        drawing.place(unit, ux, uy)
        if i < columns - 1 and n + 1 < count:
            drawing.rect("tm1", ux + side - 0.4, uy + middle - 2.0, ux + pitch + 0.4, uy + middle + 2.0)
        if n + columns < count:
            drawing.rect("tm1", ux + middle - 2.0, uy + side - 0.4, ux + middle + 2.0, uy + pitch + 0.4)
        right = 2.2 if i < columns - 1 and n + 1 < count else 0.0
        up = 2.2 if n + columns < count else 0.0
        drawing.rect("m5", ux - 0.6, uy - 0.6, ux + side + 0.6 + right, uy + side + 0.6 + up)
    width = pitch * (min(columns, count) - 1) + side

    # The top plate leaves through a TopVia1 onto a Metal5 island left of the block.
    drawing.rect("tm1", x - 12.0, y + middle - 2.0, x + 1.0, y + middle + 2.0)
    drawing.rect("m5", x - 12.0, y + middle - 2.0, x - 2.6, y + middle + 2.0)
    drawing.via(x - 11.0, y + middle, "m5", "tm1")
    return (y + middle, x - 10.2, x - 3.0), (y - 0.3, x, x + width), pitch * (rows - 1) + side


def stage1_feedback(build):
    drawing = Drawing("stage1_feedback", build)
    loads_y = 38.0
    units = dict(((side, top, base), count) for count, side, top, base in
                 read_subcircuit(ROOT / "ip" / "stage1_feedback.spice", "stage1_feedback",
                                 ["vdd", "vss", "vref", "in", "sum", "out", "ibias"], "", {"stage1_dcpath"})[2])
    c1, c2 = units.get((25.8, "in", "sum"), 0), units.get((25.8, "out", "sum"), 0)
    if (c1, c2) != (ARRAY * ARRAY - 4 * (ARRAY - 2) - len(C2_UNITS), len(C2_UNITS)):
        raise ValueError(f"ip/stage1_feedback.spice has {c1} units of C1 and {c2} of C2, which the array does not hold")

    # PSEUDO-RESISTOR
    channel, devices, taps, _ = pseudores_block(drawing, 4.0, 0.0, {"a": "sum", "b": "out", "ref": "vref", "vbp": "ibias"})

    # LOAD
    # Unit 13 of the first load row lies under column 11, whose in straps shield the out trunk
    # from sum. Further rows stack towards the array.
    load = pcell("cmim", build, w="12.91u", l="12.91u")
    count = units.get((12.91, "out", "vss"), 0)
    rows = -(-count // LOAD_ROW)
    array_y = loads_y + LOAD_PITCH * (rows - 1) + 19.0
    out_x = UNIT_PITCH * 11 + 12.9
    load_x = out_x - LOAD_PITCH * 13 - 6.455
    for n in range(count):
        ux, uy = load_x + LOAD_PITCH * (n % LOAD_ROW), loads_y + LOAD_PITCH * (n // LOAD_ROW)
        drawing.place(load, ux, uy)
        if n % LOAD_ROW:
            drawing.rect("tm1", ux - 3.5, uy + 4.5, ux + 0.5, uy + 8.5)
        if n >= LOAD_ROW:
            drawing.rect("tm1", ux + 4.455, uy - 3.5, ux + 8.455, uy + 0.5)
    load_right = load_x + LOAD_PITCH * (min(count, LOAD_ROW) - 1) + 13.51
    drawing.rect("m5", load_x - 7.0, loads_y - 0.6, load_right, array_y - 5.49)

    # ARRAY
    feedback_array(drawing, array_y)

    # VSS
    drawing.rect("m5", load_x - 7.0, loads_y, load_x - 3.0, array_y - 0.6)
    vss_x = load_x - 5.0
    drawing.via(vss_x, loads_y + 6.5, "m3", "m5")
    channel.join("vss", (loads_y + 6.5, vss_x - 0.6, vss_x + 0.6), start=vss_x, from_metal="m3")

    # OUT
    drawing.rect("tm2", out_x - 2.0, loads_y + 4.0, out_x + 2.0, array_y + UNIT_PITCH * 10 + 15.0)
    drawing.via(out_x, array_y + UNIT_PITCH * 10 + 12.9, "tm1", "tm2")
    drawing.via(out_x, loads_y + 6.455, "tm1", "tm2")
    stack_x = load_right + 4.5
    drawing.rect("tm1", load_right - 1.5, loads_y + 4.6, stack_x + 1.2, loads_y + 8.3)
    drawing.via(stack_x, loads_y + 6.455, "m5", "tm1")
    drawing.rect("m5", stack_x - 0.6, loads_y + 4.6, stack_x + 2.4, loads_y + 8.3)
    drawing.via(stack_x + 1.8, loads_y + 6.455, "m3", "m5")
    channel.join("out", (loads_y + 6.455, stack_x + 1.2, stack_x + 2.4), start=stack_x + 1.8, from_metal="m3")

    # SUM
    sum_x, sum_y = UNIT_PITCH * 2 - 1.1, array_y + UNIT_PITCH * 2 - 1.1
    drawing.via(sum_x, sum_y, "m3", "m5")
    channel.join("sum", (sum_y, sum_x - 0.6, sum_x + 0.6), start=sum_x, from_metal="m3")

    # IN
    in_x = UNIT_PITCH * 11 + 12.9
    top = array_y + UNIT_PITCH * ARRAY
    drawing.rect("tm2", in_x - 3.0, array_y + UNIT_PITCH * 20 + 8.0, in_x + 3.0, top + 6.0)
    for dx in (-1.6, 1.6):
        drawing.via(in_x + dx, array_y + UNIT_PITCH * 20 + 12.9, "tm1", "tm2")
    drawing.label("in", "tm2", in_x, top + 4.0)

    risers(channel, devices, taps)

    # GATE CURRENT RETURN
    # The servo's devices and its pseudo-resistors stand below as blocks of their own, and its
    # capacitors right of the array. Nets shared between blocks go through one riser each.
    blocks = [channel]
    ports = dcpath_instance()
    if ports:
        rows, resistors, caps = read_subcircuit(ROOT / "ip" / "stage1_dcpath.spice", "stage1_dcpath", ports)
        servo, servo_devices, servo_taps, right = dcpath_block(drawing, 4.0, -50.0, rows, caps)
        blocks.append(servo)
        for n, nets in enumerate(resistors):
            block = pseudores_block(drawing, 4.0, -50.0 - 44.0 * (n + 1), nets, prefix=f"r{n + 1}_")
            risers(*block[:3])
            blocks.append(block[0])
            right = max(right, block[3])
        cap_x, cap_y = UNIT_PITCH * ARRAY + 12.0, loads_y
        for count, side, top, base in caps:
            columns = math.ceil(count / max(1, int(UNIT_PITCH * ARRAY // (side + 2.2))))
            top_bus, base_bus, height = cap_block(drawing, cap_x, cap_y, count, side, columns)
            servo.join(top, top_bus, from_metal="m5")
            servo.join(base, base_bus, from_metal="m5")
            cap_y += height + 8.0
        risers(servo, servo_devices, servo_taps)
        shared = {}
        for block in blocks:
            for net in block.tracks:
                shared.setdefault(net, []).append(block)
        for net, channels in shared.items():
            if len(channels) > 1:
                link(drawing, net, channels, start=right)

    for block in blocks:
        block.finish({net: net for net in ("vdd", "vss", "ibias", "vref", "sum", "out")} if block is channel else {})
    return drawing.cell


# FOLDED-CASCODE OTA

# name, model, w, l, ng, drain, gate, source, well (sizes of ip/ota_fc.spice)
OTA = [
    ("XPD", "sg13_lv_pmos", 40, 8, 10, "ibias", "ibias", "vdd", "vdd"),
    ("XPT", "sg13_lv_pmos", 48, 8, 12, "tail", "ibias", "vdd", "vdd"),
    ("XMN1", "sg13_lv_pmos", 40, 15, 4, "foldr", "inn", "tail", "tail"),
    ("XMP1", "sg13_lv_pmos", 40, 15, 4, "foldl", "inp", "tail", "tail"),
    ("XNSL", "sg13_lv_nmos", 14, 160, 7, "foldl", "vbn", "vss", "vss"),
    ("XNSR", "sg13_lv_nmos", 14, 160, 7, "foldr", "vbn", "vss", "vss"),
    ("XNCL", "sg13_lv_nmos", 2, 4, 1, "mirror", "vcn", "foldl", "vss"),
    ("XNCR", "sg13_lv_nmos", 2, 4, 1, "out", "vcn", "foldr", "vss"),
    ("XPCL", "sg13_lv_pmos", 2, 4, 1, "mirror", "vcp", "topl", "vdd"),
    ("XPCR", "sg13_lv_pmos", 2, 4, 1, "out", "vcp", "topr", "vdd"),
    ("XPML", "sg13_lv_pmos", 8, 20, 2, "topl", "mirror", "vdd", "vdd"),
    ("XPMR", "sg13_lv_pmos", 8, 20, 2, "topr", "mirror", "vdd", "vdd"),
    ("XPB1", "sg13_lv_pmos", 28, 8, 7, "vbn", "ibias", "vdd", "vdd"),
    ("XNB1", "sg13_lv_nmos", 14, 160, 7, "vbn", "vbn", "vss", "vss"),
    ("XPB2", "sg13_lv_pmos", 4, 8, 1, "vcn", "ibias", "vdd", "vdd"),
    ("XNB2", "sg13_lv_nmos", 2, 4, 1, "vcn", "vcn", "ncm", "vss"),
    ("XNB3", "sg13_lv_nmos", 2, 160, 1, "ncm", "ncm", "vss", "vss"),
    ("XNB4", "sg13_lv_nmos", 2, 160, 1, "vcp", "vbn", "vss", "vss"),
    ("XPB3", "sg13_lv_pmos", 2, 4, 1, "vcp", "vcp", "pcm", "vdd"),
    ("XPB4", "sg13_lv_pmos", 0.15, 100, 1, "pcm", "vss", "vdd", "vdd"),
]
PAIR = ("XMP1", "XMN1")  # A and B of the common-centroid pair
PAIR_UNITS = 4  # units a side, in two rows ABBA over BAAB, with a dummy at each row's ends

# Rows from the channel down. A name with a part number is one of the parallel parts of a
# long device (the first parts take the odd finger), so the two folding sinks also interleave.
OTA_NMOS_ROWS = [["XNSL.0", "XNSR.0"], ["XNSR.1", "XNSL.1"],
                 ["XNB1", "XNB3", "XNB4", "XNCL", "XNB2", "XNCR"]]
OTA_PMOS_ROW = ["XPB4", "XPB3", "XPB2", "XPB1", "XPD", "XPT", "XPCL", "XPML", "XPMR", "XPCR"]
OTA_PARTS = 2
OTA_NETS = ["vdd", "vss", "ibias", "inp", "inn", "out", "tail", "foldl", "foldr", "mirror",
            "topl", "topr", "vbn", "vcn", "vcp", "ncm", "pcm"]


def ring(drawing, kind, left, bottom, right, top):
    """A 1 um tie around a box, on Activ and Metal1; returns a Metal2 stub on its top side."""
    for x0, y0, x1, y1 in ((left, bottom, right, bottom + 1.0), (left, top - 1.0, right, top),
                           (left, bottom, left + 1.0, top), (right - 1.0, bottom, right, top)):
        drawing.rect("activ", x0, y0, x1, y1)
        drawing.rect("m1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        if kind == "p":
            drawing.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    for x0, y0, x1, y1 in ((left, bottom, right, bottom + 1.0), (left, top - 1.0, right, top)):
        for n in range(int((x1 - x0 - 0.6) / 0.5) + 1):
            drawing.box("cont", x0 + 0.3 + 0.5 * n, y0 + 0.5, 0.16)
    for x0, y0, x1, y1 in ((left, bottom + 1.0, left + 1.0, top - 1.0), (right - 1.0, bottom + 1.0, right, top - 1.0)):
        for n in range(int((y1 - y0 - 0.6) / 0.5) + 1):
            drawing.box("cont", x0 + 0.5, y0 + 0.3 + 0.5 * n, 0.16)
    drawing.rect("m2", left + 0.1, top - 0.65, right - 0.1, top - 0.35)
    for n in range(int((right - left - 0.6) / 2) + 1):
        drawing.box("via1", left + 0.4 + 2 * n, top - 0.5, 0.19)
    return (top - 0.5, left + 0.1, right - 0.1)


def pair_block(drawing, specs, x, y):
    """The input pair as two rows of units, ABBA over BAAB, with dummies, inside its guard rings."""
    a, b = (specs[name] for name in PAIR)
    pattern = ["D", "A", "B", "B", "A", "D"], ["D", "B", "A", "A", "B", "D"]
    units = []
    row_y = y + 4.5
    for row in pattern:
        column = x + 3.5
        for role in row:
            name, model, w, l, ng, d, g, s, well = {"A": a, "B": b, "D": a}[role]
            if role == "D":
                d = g = s = well
                name = "dummy"
            unit = Mos(drawing, f"{name}_{len(units)}", model, w / PAIR_UNITS, l, ng // PAIR_UNITS, column, row_y,
                       {"d": d, "g": g, "s": s}, width=8)
            units.append(unit)
            column = unit.span[1] + 1.5
        row_y = max(unit.poly_top for unit in units) + 3.0
    right = max(unit.span[1] for unit in units) + 1.5
    top = row_y - 1.0
    well_tie = ring(drawing, "n", x + 1.0, y + 0.5, right + 2.5, top + 1.0)
    drawing.rect("nwell", x + 0.5, y, right + 3.0, top + 1.5)
    substrate = ring(drawing, "p", x - 1.5, y - 2.0, right + 5.0, top + 4.0)
    return units, [(a[8], well_tie), ("vss", substrate)], right + 5.0


def ota_fc(build):
    drawing = Drawing("ota_fc", build)
    specs = {row[0]: row for row in OTA}
    netlist = read_subcircuit(ROOT / "ip" / "ota_fc.spice", "ota_fc", ["vdd", "vss", "inp", "inn", "out", "ibias"], "")[0]
    if sorted(netlist) != sorted(OTA):
        raise ValueError("the OTA table differs from ip/ota_fc.spice: "
                         + ", ".join(sorted({row[0] for row in set(netlist) ^ set(OTA)})))

    def part(entry):
        name, _, number = entry.partition(".")
        spec = specs[name]
        if not number:
            return spec
        fingers = spec[4] // OTA_PARTS + (int(number) < spec[4] % OTA_PARTS)
        return (entry, spec[1], spec[2] / spec[4] * fingers, spec[3], fingers, *spec[5:])

    # NMOS
    # Rows are placed upwards from the last, each clear of the tie below it.
    taps, y = [], 0.0
    for row in reversed(OTA_NMOS_ROWS):
        more, _ = well_row(drawing, 4.0, y, [("vss", [part(entry) for entry in row])], kind="p")
        taps += more
        y = more[0][1][0] + 0.5 + 2.6
    channel_bottom = y
    row_p = channel_bottom + len(OTA_NETS) + 4.0
    channel = Channel(drawing, OTA_NETS, channel_bottom)

    # PMOS
    more, right_p = well_row(drawing, 4.0, row_p, [("vdd", [part(entry) for entry in OTA_PMOS_ROW])])
    taps += more

    # INPUT PAIR
    units, more, right = pair_block(drawing, specs, right_p + 4.0, row_p - 3.0)
    taps += more

    risers(channel, drawing.devices.values(), taps)
    channel.finish({net: net for net in ("vdd", "vss", "inp", "inn", "out", "ibias")})
    return drawing.cell


# OUTPUT

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--cells", nargs="*", default=["ota_fc", "stage1_feedback"])
    args = parser.parse_args()
    build = ROOT / args.out
    build.mkdir(parents=True, exist_ok=True)
    makers = {"ota_fc": ota_fc, "stage1_feedback": stage1_feedback}
    for name in args.cells:
        top = makers[name](build)
        library = gdstk.Library(name)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(build / f"{name}.gds"))
        print(f"wrote {build / name}.gds")


if __name__ == "__main__":
    main()
