# Lavix layout primitives: kit PCells in rows, Metal2 tracks, tap rings and labels
# Shared by the drawn blocks' scripts in layout/.

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

# layers (GDS layer, datatype)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "salblock": (28, 0), "extblock": (111, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
}
PIN = {"metal3": (30, 2), "metal4": (50, 2)}
TEXT = {"metal3": (30, 25), "metal4": (50, 25)}

# rules and pitches (um)
GRID = 0.005
UNIT_GAP = 0.3          # between the actives of neighbouring units
GROUP_GAP = 1.8         # PMOS active to resistor body across a well edge
TRACK_SPACE = 0.5       # between two tracks' ends on one line
RING_W = 0.4            # tap rings
VIA = 0.19
PAD_M1 = (0.21, 0.29)   # Metal1 around a Via1, the long side along the wire
PAD_M2 = 0.4            # Metal2 pad of a via stack, at least the minimum area

BUILD = Path(__file__).resolve().parent.parent / "build" / "layout"


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    x, y = snap(x), snap(y)
    square(cell, "via1", x, y, VIA)
    box(cell, "metal1", x - PAD_M1[0] / 2, y - PAD_M1[1] / 2, x + PAD_M1[0] / 2, y + PAD_M1[1] / 2)


def via2(cell, x, y):
    square(cell, "via2", x, y, VIA)


def via3(cell, x, y):
    square(cell, "via3", x, y, VIA)


def label(cell, metal, text, x0, y0, x1, y1):
    number, datatype = PIN[metal]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    number, datatype = TEXT[metal]
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=datatype))


def fmt(value):
    return f"{value:g}".replace(".", "p")


def unit_split(rows, devices):
    """Fingers (or segments) of each device per place in the rows."""
    places = {}
    for _, tokens in rows:
        for token in tokens:
            if token in devices:
                places[token] = places.get(token, 0) + 1
    split = {}
    for name, (kind, width, length, count, *_) in devices.items():
        if name not in places:
            sys.exit(f"layout: {name} has no place in the rows")
        if count % places[name]:
            sys.exit(f"layout: {name} has {count} fingers over {places[name]} places")
        split[name] = count // places[name]
    return split


def variant_of(token, split, devices):
    """PCell variant name and parameters of one place."""
    dummy = token.startswith("~")
    name = token.lstrip("~")
    kind, width, length, count = devices[name][:4]
    if kind == "rppd":
        segment = length / count
        return f"rppd_w{fmt(width)}_l{fmt(segment)}", ("rppd", {"w": f"{width:g}u", "l": f"{segment:g}u", "b": "0"})
    finger = width / count
    fingers = 1 if dummy else split[name]
    params = {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
    return f"{kind}_w{fmt(finger)}_l{fmt(length)}_n{fingers}", (kind, params)


def make_pcells(variants, block):
    """Every PCell variant, drawn one at a time by the kit's Python; its cells by name."""
    BUILD.mkdir(parents=True, exist_ok=True)
    spec_path = BUILD / f"{block}_pcells.json"
    gds_path = BUILD / f"{block}_pcells.gds"
    spec_path.write_text(json.dumps(variants, indent=1, sort_keys=True))
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
    print(f"{block}: drawing {len(variants)} PCell variants with {python}")

    # give the PCells a scratch folder of their own
    # The kit's PCell library writes and deletes fixed file names in the
    # temporary folder, so two blocks built at once would break each other.
    with tempfile.TemporaryDirectory(prefix=f"{block}_", dir=BUILD) as scratch:
        env["TMPDIR"] = scratch
        subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(spec_path), str(gds_path)],
                       check=True, env=env)
    return {cell.name: cell for cell in gdstk.read_gds(str(gds_path)).cells}


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    found = set()
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


def geometry(cell, kind):
    """Where a variant's terminals are, relative to its origin."""
    if kind == "rppd":
        pads = shapes(cell, "metal1")
        if len(pads) != 2:
            sys.exit(f"layout: {cell.name} has {len(pads)} Metal1 pads, not 2")
        bottom, top = sorted(pads, key=lambda pad: pad[1])
        body = shapes(cell, "gatpoly")
        x0 = min(s[0] for s in body)
        x1 = max(s[2] for s in body)
        return {"width": x1 - x0, "x0": x0, "bottom": bottom, "top": top,
                "height": top[1] - 0.13, "top_extent": top[3], "body_top": top[1] - 0.13}
    active = max(shapes(cell, "activ"), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
    stripes = [s for s in shapes(cell, "metal1") if s[3] - s[1] > 0.25 or s[1] <= active[1]]
    stripes = sorted({((s[0] + s[2]) / 2) for s in stripes})
    gates = sorted({(s[0], s[2]) for s in shapes(cell, "gatpoly") if s[1] < active[1] and s[3] > active[3]})
    height = active[3] - active[1]
    return {"width": active[2] - active[0], "x0": active[0], "y0": active[1], "height": height,
            "stripes": stripes, "gates": gates, "top_extent": height + 0.48}


class Unit:
    def __init__(self, token, split, cells, devices):
        self.token = token
        self.dummy = token.startswith("~")
        self.device = token.lstrip("~")
        self.kind = devices[self.device][0]
        self.variant, _ = variant_of(token, split, devices)
        self.cell = cells[self.variant]
        self.geo = geometry(self.cell, self.kind)
        self.width = self.geo["width"]
        self.x = 0.0
        self.pins = []      # (x, side, net), x relative to the unit


def rail_of(kind):
    return "vdd" if kind == "pmos" else "vss"


def assign_pins(units, devices):
    """Nets of every stripe, gate and resistor end in one row."""
    segment_index = {}
    for unit in units:
        kind, _, _, count, first, gate, second = devices[unit.device]
        geo = unit.geo
        if kind == "rppd":
            if unit.dummy:
                bottom = top = "vss"
            else:
                k = segment_index.get(unit.device, 0)
                segment_index[unit.device] = k + 1
                nodes = [first] + [f"{unit.device}_{i}" for i in range(1, count)] + [second]
                low, high = nodes[k], nodes[k + 1]
                bottom, top = (low, high) if k % 2 == 0 else (high, low)
            centre = (geo["bottom"][0] + geo["bottom"][2]) / 2 - geo["x0"]
            unit.pins = [(centre, "below", bottom), (centre, "above", top)]
            continue
        drain, source = (rail_of(kind), rail_of(kind)) if unit.dummy else (first, second)
        gate_net = rail_of(kind) if unit.dummy else gate
        unit.pins = [(x - geo["x0"], "below", source if i % 2 == 0 else drain)
                     for i, x in enumerate(geo["stripes"])]
        left, right = geo["gates"][0][0], geo["gates"][-1][1]
        unit.pins.append(((left + right) / 2 - geo["x0"], "above", gate_net))


def place_row(tokens, split, cells, cell_width, devices, pins=None):
    """Units of one row, centred in the cell, and their well groups."""
    units, groups, current = [], [], []
    x = 0.0
    previous = None
    for token in tokens:
        if token == "|":
            groups.append(current)
            current = []
            previous = "|"
            continue
        unit = Unit(token, split, cells, devices)
        if previous == "|":
            x += GROUP_GAP
        elif previous is not None:
            x += UNIT_GAP
        unit.x = x
        x += unit.width
        units.append(unit)
        current.append(unit)
        previous = unit
    groups.append(current)
    offset = snap((cell_width - x) / 2)
    for unit in units:
        unit.x = snap(unit.x + offset)
    assign_pins(units, pins or devices)
    return units, groups, x


def apart(line, x0, x1):
    return all(x0 > end + TRACK_SPACE or x1 < start - TRACK_SPACE for _, (start, end) in line)


def pack_tracks(intervals, order=()):
    """Nets on as few lines as fit, first line nearest the devices."""
    lines, spacers, fixed = [], [], set()
    for entry in order:
        if entry is None:
            spacers.append(len(lines))
        line = []
        for net in (entry,) if isinstance(entry, str) else entry or ():
            fixed.add(net)
            x0, x1 = intervals[net]
            if not apart(line, x0, x1):
                sys.exit(f"layout: {net} overlaps its neighbour on a shared track")
            line.append((net, (x0, x1)))
        lines.append(line)
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        if net in fixed:
            continue
        for line in (line for i, line in enumerate(lines) if i not in spacers):
            if apart(line, x0, x1):
                line.append((net, (x0, x1)))
                break
        else:
            lines.append([(net, (x0, x1))])
    return lines


def row_intervals(units, side, columns):
    spans = {}
    for unit in units:
        for x, pin_side, net in unit.pins:
            if pin_side != side:
                continue
            position = unit.x + x
            low, high = spans.get(net, (position, position))
            spans[net] = (min(low, position), max(high, position))
    for net, (low, high) in list(spans.items()):
        for x in columns.get(net, []):
            low, high = min(low, x), max(high, x)
        spans[net] = (low - 0.3, high + 0.3)
    return spans


def draw_unit(cell, unit, y0, tracks):
    geo = unit.geo
    x = unit.x
    if unit.kind == "rppd":
        cell.add(gdstk.Reference(unit.cell, (snap(x - geo["x0"]), y0)))
        for px, side, net in unit.pins:
            track_y = tracks[side][net][0]
            pad = geo["bottom"] if side == "below" else geo["top"]
            cx = x + px
            edge = y0 + (pad[1] if side == "below" else pad[3])
            box(cell, "metal1", cx - PAD_M1[0] / 2, edge, cx + PAD_M1[0] / 2,
                track_y + (-1 if side == "below" else 1) * PAD_M1[1] / 2)
            via1(cell, cx, track_y)
        return

    cell.add(gdstk.Reference(unit.cell, (snap(x - geo["x0"]), snap(y0 - geo["y0"]))))
    height = geo["height"]

    # source and drain stripes down to their tracks
    for px, side, net in unit.pins[:-1]:
        cx = x + px
        track_y = tracks["below"][net][0]
        box(cell, "metal1", cx - 0.08, track_y, cx + 0.08, y0)
        via1(cell, cx, track_y)

    # gate strap above the active, up to the gate track
    left = x + geo["gates"][0][0] - geo["x0"]
    right = x + geo["gates"][-1][1] - geo["x0"]
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    elif geo["gates"][0][1] - geo["gates"][0][0] < 0.3:
        # carry the strap past the end contacts of short fingers (Cnt.d)
        left, right = left - 0.1, right + 0.1
    box(cell, "gatpoly", left, y0 + height + 0.10, right, y0 + height + 0.48)
    box(cell, "metal1", left, y0 + height + 0.20, right, y0 + height + 0.46)
    for g0, g1 in geo["gates"]:
        centre = x + (g0 + g1) / 2 - geo["x0"]
        square(cell, "cont", centre, y0 + height + 0.33, 0.16)
    px, _, net = unit.pins[-1]
    track_y = tracks["above"][net][0]
    box(cell, "metal1", x + px - PAD_M1[0] / 2, y0 + height + 0.20, x + px + PAD_M1[0] / 2, track_y)
    via1(cell, x + px, track_y)


def draw_ring(cell, x0, y0, x1, y1, net, columns):
    """Tap ring whose outer edge is the box; ptap on vss, ntap on vdd."""
    strips = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
              (x0, y0 + RING_W, x0 + RING_W, y1 - RING_W), (x1 - RING_W, y0 + RING_W, x1, y1 - RING_W)]
    for i, (a, b, c, d) in enumerate(strips):
        box(cell, "activ", a, b, c, d)
        if net == "vss":
            box(cell, "psd", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        horizontal = i < 2
        inner = 0.02
        if horizontal:
            box(cell, "metal1", a + inner, b + inner, c - inner, d - inner)
        else:
            box(cell, "metal1", a + inner, b - RING_W + inner, c - inner, d + RING_W - inner)
        length = (c - a) if horizontal else (d - b)
        margin = 0.12 if horizontal else 0.2
        count = int((length - 2 * margin - 0.16) // 0.36) + 1
        start = (length - (count - 1) * 0.36) / 2
        for k in range(count):
            along = start + k * 0.36
            if horizontal:
                square(cell, "cont", a + along, (b + d) / 2, 0.16)
            else:
                square(cell, "cont", (a + c) / 2, b + along, 0.16)
        if horizontal:
            for x in columns.get(net, []):
                if a + 0.3 < x < c - 0.3:
                    y = (b + d) / 2
                    via1(cell, x, y)
                    square(cell, "metal2", x, y, PAD_M2)
                    via2(cell, x, y)


def draw_implants(cell, groups, y0):
    """Implant and salicide blocks of resistor groups, pSD of PMOS groups."""
    for group in groups:
        if not group:
            continue
        kind = group[0].kind
        x0 = group[0].x
        x1 = group[-1].x + group[-1].width
        if kind == "rppd":
            top = y0 + max(unit.geo["body_top"] for unit in group)
            box(cell, "psd", x0 - 0.18, y0 - 0.61, x1 + 0.18, top + 0.61)
            box(cell, "extblock", x0 - 0.2, y0 - 0.61, x1 + 0.2, top + 0.61)
            box(cell, "salblock", x0 - 0.2, y0, x1 + 0.2, top)
        elif kind == "pmos":
            height = max(unit.geo["height"] for unit in group)
            box(cell, "psd", x0 - 0.18, y0 - 0.3, x1 + 0.18, y0 + height + 0.3)


def write_block(top, path):
    """The block's top cell and every cell under it as one GDS file."""
    library = gdstk.Library("lavix", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
