# Lavix readout layout

import statistics
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (RING_W, box, draw_ring, draw_unit, fmt, label, make_pcells, pack_tracks,  # noqa: E402
                  place_row as place_units, row_intervals, snap, via2, via3)
import draw  # noqa: E402

# device table, as in the readout and OTA schematics (the OTA is flat)
# MOS: kind, W (um), L (um), fingers, drain, gate, source
# rppd: kind, w (um), l (um), segments in series, first end, -, second end
# cmim: kind, w (um), l (um), 1, top plate, -, bottom plate
DEVICES = {
    # OTA power-down and local bias
    "XMIP": ("pmos", 1, 0.13, 1, "pdb", "pd", "vdd"),
    "XMIN": ("nmos", 0.5, 0.13, 1, "pdb", "pd", "vss"),
    "XMF": ("pmos", 20, 1, 10, "nb", "vbp", "vdd"),
    "XMD": ("nmos", 2.4, 0.5, 1, "nb", "nb", "sd"),
    "XSD": ("nmos", 0.27, 0.13, 1, "sd", "pdb", "vss"),

    # OTA first stage
    "XM1": ("nmos", 26.6, 0.5, 8, "gp", "sump", "tail"),
    "XM2": ("nmos", 26.6, 0.5, 8, "gn", "sumn", "tail"),
    "XMHP": ("nmos", 3.33, 0.5, 2, "gp", "vcm", "tail"),
    "XMHN": ("nmos", 3.33, 0.5, 2, "gn", "vcm", "tail"),
    "XMT": ("nmos", 19.2, 0.5, 8, "tail", "nb", "st"),
    "XST": ("nmos", 2.2, 0.13, 1, "st", "pdb", "vss"),
    "XM3": ("pmos", 23.5, 0.5, 10, "gp", "ca", "vdd"),
    "XM4": ("pmos", 23.5, 0.5, 10, "gn", "ca", "vdd"),
    "XMUP": ("pmos", 0.5, 0.13, 1, "gp", "pdb", "vdd"),
    "XMUN": ("pmos", 0.5, 0.13, 1, "gn", "pdb", "vdd"),

    # OTA second stage and Miller branches
    "XM9P": ("pmos", 23.2, 0.25, 8, "drivep", "gp", "vdd"),
    "XM9N": ("pmos", 23.2, 0.25, 8, "driven", "gn", "vdd"),
    "XM11P": ("nmos", 21.6, 0.5, 9, "drivep", "nb", "s11p"),
    "XM11N": ("nmos", 21.6, 0.5, 9, "driven", "nb", "s11n"),
    "XS11P": ("nmos", 3, 0.13, 1, "s11p", "pdb", "vss"),
    "XS11N": ("nmos", 3, 0.13, 1, "s11n", "pdb", "vss"),
    "XRZP": ("rppd", 0.5, 8.7, 1, "gp", None, "zp"),
    "XRZN": ("rppd", 0.5, 8.7, 1, "gn", None, "zn"),
    "XCCP": ("cmim", 13.7, 13.7, 1, "drivep", None, "zp"),
    "XCCN": ("cmim", 13.7, 13.7, 1, "driven", None, "zn"),

    # OTA common-mode sense and CMFB amplifier
    "XRSP": ("rppd", 0.5, 192, 16, "outp", None, "cms"),
    "XRSN": ("rppd", 0.5, 192, 16, "outn", None, "cms"),
    "XCSP": ("cmim", 6.4, 6.4, 1, "outp", None, "cms"),
    "XCSN": ("cmim", 6.4, 6.4, 1, "outn", None, "cms"),
    "XMCA": ("nmos", 15, 0.5, 4, "ca", "cms", "sa"),
    "XMCB": ("nmos", 15, 0.5, 4, "cb", "vcm", "sb"),
    "XRCD": ("rppd", 0.5, 58, 4, "sa", None, "sb"),
    "XMPA": ("pmos", 12, 0.5, 4, "ca", "ca", "vdd"),
    "XMPB": ("pmos", 12, 0.5, 4, "cb", "cb", "vdd"),
    "XMCTA": ("nmos", 4.8, 0.5, 2, "sa", "nb", "scta"),
    "XMCTB": ("nmos", 4.8, 0.5, 2, "sb", "nb", "sctb"),
    "XSCTA": ("nmos", 0.55, 0.13, 1, "scta", "pdb", "vss"),
    "XSCTB": ("nmos", 0.55, 0.13, 1, "sctb", "pdb", "vss"),

    # feedback
    "XRFP": ("rppd", 1, 123, 6, "outp", None, "sumn"),
    "XRFN": ("rppd", 1, 123, 6, "outn", None, "sump"),
    "XCFP": ("cmim", 10, 10, 1, "outp", None, "sumn"),
    "XCFN": ("cmim", 10, 10, 1, "outn", None, "sump"),

    # common-mode sources and their diode
    "XSR": ("pmos", 0.6, 0.13, 1, "sr", "pd", "vdd"),
    "XRR": ("rppd", 1, 91.4, 8, "sr", None, "rr"),
    "XPR": ("pmos", 6, 1, 6, "sumr", "sumr", "rr"),
    "XSP": ("pmos", 2.7, 0.13, 1, "sp", "pd", "vdd"),
    "XRP": ("rppd", 1, 20.3, 2, "sp", None, "rp"),
    "XPP": ("pmos", 27, 1, 27, "sump", "sumr", "rp"),
    "XSN": ("pmos", 2.7, 0.13, 1, "sn", "pd", "vdd"),
    "XRN": ("rppd", 1, 20.3, 2, "sn", None, "rn"),
    "XPN": ("pmos", 27, 1, 27, "sumn", "sumr", "rn"),

    # summing wire trim
    "XTS": ("pmos", 1, 0.13, 1, "tsv", "pd", "vdd"),
    "XTDS": ("pmos", 4, 1, 2, "trs", "trs", "tsv"),
    "XTDR": ("pmos", 4, 1, 2, "trr", "trr", "tsv"),
    "XTM": ("pmos", 4, 1, 2, "trim", "trs", "tsv"),
    "XTA": ("nmos", 4, 1, 2, "trs", "sump", "twa"),
    "XTB": ("nmos", 4, 1, 2, "trs", "sumn", "twa"),
    "XTR": ("nmos", 8, 1, 4, "trr", "vcm", "tvc"),
    "XRTD": ("rppd", 0.5, 29, 2, "twa", None, "tvc"),
    "XTTA": ("nmos", 2, 1, 2, "twa", "vbn", "rta"),
    "XRTA": ("rppd", 1, 125, 10, "rta", None, "vss"),
    "XTTB": ("nmos", 2, 1, 2, "tvc", "vbn", "rtb"),
    "XRTB": ("rppd", 1, 125, 10, "rtb", None, "vss"),
    "XTK": ("nmos", 2, 1, 2, "sumr", "vbn", "rk"),
    "XRK": ("rppd", 1, 125, 10, "rk", None, "vss"),

    # summing node catch
    "XSK": ("pmos", 2, 0.13, 1, "sk", "pd", "vdd"),
    "XKP": ("nmos", 10, 1, 2, "sk", "vcm", "sump"),
    "XKN": ("nmos", 10, 1, 2, "sk", "vcm", "sumn"),
}

# rows, drawn in the order that GROUPS gives
# A device's fingers (segments) are split evenly over its places; "~X" is a
# dummy finger like X, tied to the rail, and "|" starts a new implant group.
# Resistors of one group share a segment length, because the group's
# salicide block would otherwise cover a shorter neighbour's contacts.
TRIM_SINKS = ["XRTA", "XRTB", "XRK"] * 5
SOURCE_ROWS = [
    ["XPP", "XPN", "XPN", "XPR", "XPP", "XPN", "XPP"],
    ["XPP", "XPN", "XPP", "XPR", "XPN", "XPP", "XPN"],
    ["XPN", "XPP", "XPN", "XPR", "XPP", "XPP", "XPN"],
]
ROWS = [
    ("feedback", ["~XRFP"] + ["XRFP", "XRFN", "XRFN", "XRFP"] * 3 + ["~XRFP"]),
    ("sinks_deg", ["~XRTA"] + TRIM_SINKS + TRIM_SINKS[::-1] + ["~XRTA"]),
    ("sources_deg", ["~XRR"] + ["XRR"] * 4 + ["|", "~XRP", "XRP", "XRN", "XRN", "XRP", "~XRP", "|"]
     + ["XRR"] * 4 + ["~XRR"]),
    ("sense", ["~XRSP"] + ["XRSP", "XRSN", "XRSN", "XRSP"] * 8 + ["~XRSP"]),
    ("miller", ["~XRZP", "XRZP", "|", "~XRCD", "XRCD", "XRCD", "XRTD", "XRTD", "XRCD", "XRCD", "~XRCD",
                "|", "XRZN", "~XRZN"]),
    ("trim", ["~XTTA", "XTTA", "XTTB", "XTK", "XTR", "XTA", "XTB", "XTR",
              "XTR", "XTB", "XTA", "XTR", "XTK", "XTTB", "XTTA", "~XTTA"]),
    ("catch", ["~XKP", "XKP", "XKN", "XKN", "XKP", "~XKP"]),
    ("input", ["~XM1", "XM1", "XM2", "XMHP", "XM2", "XM1", "XMHN",
               "XMHN", "XM1", "XM2", "XMHP", "XM2", "XM1", "~XM1"]),
    ("cmfb", ["~XMCA", "XMCA", "XMCB", "XMCB", "XMCA", "~XMCA"]),
    ("sink", ["~XM11P", "XM11P", "XMCTA", "XMT", "XMD", "XMT", "XMCTB", "XM11N", "~XM11N"]),
    ("switch", ["XS11P", "XSCTA", "XST", "XSD", "XMIN", "XSCTB", "XS11N"]),
    ("pswitch", ["XSP", "XMUP", "XSR", "XTS", "XMIP", "XSK", "XMUN", "XSN"]),
    ("loads", ["~XM3", "XM3", "XM4", "XMPA", "XMPB", "XMPB", "XMPA", "XM4", "XM3", "~XM3"]),
    ("second", ["~XM9P", "XM9P", "XM9N", "~XM9N"]),
    ("mirror", ["~XMF", "XMF", "XTDS", "XTDR", "XTM", "XTM", "XTDR", "XTDS", "XMF", "~XMF"]),
    ("source_a", ["~XPP"] + SOURCE_ROWS[0] + ["~XPP"]),
    ("source_b", ["~XPP"] + SOURCE_ROWS[1] + ["~XPP"]),
    ("source_c", ["~XPP"] + SOURCE_ROWS[2] + ["~XPP"]),
    ("caps_f", ["~XCFP", "XCFP", "XCFN", "~XCFN"]),
    ("caps_s", ["XCSP", "XCSN"]),
    ("caps_c", ["XCCP", "XCCN"]),
]

# rows inside each tap ring, bottom to top; neighbouring vdd rings share an n-well
# The feedback network sits at the bottom under the common-mode sources, which
# keeps the summing wires short. The first-stage outputs run from the input
# pair through the loads and the second stage to the Miller resistors, with
# the Miller capacitors on top.
GROUPS = [
    ("vss", ["feedback", "sense"]),
    (None, ["caps_f", "caps_s"]),
    ("vdd", ["source_a", "source_b", "source_c"]),
    ("vss", ["sources_deg", "sinks_deg", "trim", "catch"]),
    ("vss", ["switch", "sink"]),
    ("vss", ["cmfb", "input"]),
    ("vdd", ["loads", "second"]),
    ("vdd", ["mirror", "pswitch"]),
    ("vss", ["miller"]),
    (None, ["caps_c"]),
]

PORTS = ["vdd", "vss", "pd", "sump", "sumn", "outp", "outn", "drivep", "driven",
         "vbn", "vbp", "vcm", "sumr", "trim"]
RAILS = ("vss", "vdd")

# nets drawn as mirror images, and nets kept clear of their neighbours
PAIRS = [("sump", "sumn"), ("outp", "outn"), ("drivep", "driven"), ("gp", "gn"), ("zp", "zn"),
         ("sa", "sb"), ("ca", "cb"), ("s11p", "s11n"), ("scta", "sctb"), ("sp", "sn"), ("rp", "rn"),
         ("twa", "tvc"), ("trs", "trr")]
QUIET = {"sump", "sumn", "gp", "gn", "drivep", "driven", "zp", "zn", "cms", "tail"}

# rules and pitches (um)
TRACK_W = 0.28          # Metal2 tracks, Metal4 over the capacitors
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.5       # device edge to the nearest track
CAP_PITCH = 1.2         # Metal4 tracks, which carry Metal5 pads
CAP_BELOW = 1.1         # nearest Metal4 track to the MIM below it
CAP_ABOVE = 1.3         # MIM to the nearest Metal4 track above it
CAP_GAP = 0.8           # between the Metal5 plates of neighbouring capacitors
COLUMN_W = 0.3          # Metal3 columns
COLUMN_PITCH = 1.0
RING_INSET = 0.3        # cell edge or well edge to a ring
RING_CLEAR = 0.6        # ring to the rows inside
WELL_GAP = 1.2          # NMOS ring to the n-well
ROW_GAP = 0.5
CAP_ROW_GAP = 1.8       # keeps TopMetal1 tabs clear of the next row's plates
RAIL_X = {"vss": 1.0, "vdd": 1.7}   # from each cell edge
FIRST_COLUMN = 2.7      # signal columns stay inside the rails

# layers above the synapse array's
UPPER = {"via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0)}

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "readout_core.gds"


# units: one PCell instance each

def unit_split():
    """Fingers (or segments) of each device per place in the rows."""
    return draw.unit_split(ROWS, DEVICES)


def variant_of(token, split):
    kind, width, length = DEVICES[token.lstrip("~")][:3]
    if kind == "cmim":
        return f"cmim_w{fmt(width)}_l{fmt(length)}", ("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})
    return draw.variant_of(token, split, DEVICES)


def upper(cell, layer, x0, y0, x1, y1):
    number, datatype = UPPER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


class Cap:
    """A MIM capacitor with its bottom plate below and its top plate above."""

    def __init__(self, token, cells):
        self.token = token
        self.dummy = token.startswith("~")
        self.device = token.lstrip("~")
        self.kind = "cmim"
        _, self.mim_w, self.mim_l, _, top, _, bottom = DEVICES[self.device]
        if self.dummy:
            top = bottom = "vss"
        self.variant = variant_of(token, {})[0]
        self.cell = cells[self.variant]
        number, datatype = UPPER["topmetal1"]
        plates = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == (number, datatype)]
        self.plate_top = max(box[1][1] for box in plates)
        self.width = self.mim_w + 1.2
        self.geo = {"top_extent": self.mim_l}
        self.x = 0.0
        centre = self.width / 2
        self.pins = [(centre, "below", bottom), (centre, "above", top)]


def place_caps(tokens, cells, cell_width):
    units, x = [], 0.0
    for token in tokens:
        unit = Cap(token, cells)
        unit.x = x
        x += unit.width + CAP_GAP
        units.append(unit)
    width = x - CAP_GAP
    offset = snap((cell_width - width) / 2)
    for unit in units:
        unit.x = snap(unit.x + offset)
    return units, [units], width


def place_row(tokens, split, cells, cell_width, devices=None):
    """Units of one row; devices, where given, sets only their pins' nets."""
    if DEVICES[tokens[0].lstrip("~")][0] == "cmim":
        return place_caps(tokens, cells, cell_width)
    return place_units(tokens, split, cells, cell_width, DEVICES, pins=devices)


# columns and row heights

def level_of(index, side):
    return 2 * index + (1 if side == "above" else 0)


def plan_columns(rows, cell_width):
    """One Metal3 column per net that leaves its row side, placed near the net's pins.

    Columns share an x where their levels (two per row, rows in their drawn
    order) do not meet. The two nets of a pair take mirrored columns over
    the same levels, and a quiet net keeps the columns beside it empty. A
    port's column runs on to the nearer cell edge.
    """
    levels, places = {}, {}
    for index, (units, _, _) in enumerate(rows.values()):
        for unit in units:
            for x, side, net in unit.pins:
                levels.setdefault(net, set()).add(level_of(index, side))
                places.setdefault(net, []).append(unit.x + x)
    for first, second in PAIRS:
        levels[first] = levels[second] = levels[first] | levels[second]
    top = 2 * len(rows)
    spans = {}
    for net, found in levels.items():
        if net in RAILS or (len(found) < 2 and net not in PORTS):
            continue
        low, high = min(found), max(found)
        if net in PORTS:
            if low <= top - 1 - high:
                low = -1
            else:
                high = top
        spans[net] = (low, high)
    for net in PORTS:
        if net not in spans and net not in RAILS:
            sys.exit(f"readout: port {net} has no device")

    # slots mirrored about the middle of the cell
    centre = cell_width / 2
    reach = int((centre - FIRST_COLUMN) // COLUMN_PITCH)
    slots = [snap(centre + k * COLUMN_PITCH) for k in range(-reach, reach + 1)]
    taken = {slot: [] for slot in slots}

    def free(slot, net):
        low, high = spans[net]
        for other_low, other_high, other in taken[slot]:
            if not (high < other_low or low > other_high):
                return False
        for side in (-1, 1):
            neighbour = snap(slot + side * COLUMN_PITCH)
            for other_low, other_high, other in taken.get(neighbour, []):
                apart = high < other_low - 1 or low > other_high + 1
                if not apart and (net in QUIET or other in QUIET):
                    return False
        return True

    # pairs first, then the longest columns
    partner = {}
    for first, second in PAIRS:
        partner[first] = second
    items = [(first, second) for first, second in PAIRS if first in spans]
    items += [(net, None) for net in spans if net not in partner and net not in partner.values()]
    items.sort(key=lambda item: (item[1] is None, spans[item[0]][0] - spans[item[0]][1], item[0]))
    columns = {}
    for net, other in items:
        prefer = statistics.median(places[net])
        for slot in sorted(slots, key=lambda s: (abs(s - prefer), s)):
            mirror = snap(2 * centre - slot)
            if other and (mirror == slot or mirror not in taken):
                continue
            if not free(slot, net):
                continue
            taken[slot].append((*spans[net], net))
            if other and not free(mirror, other):
                taken[slot].pop()
                continue
            columns[net] = [slot]
            if other:
                taken[mirror].append((*spans[other], other))
                columns[other] = [mirror]
            break
        else:
            sys.exit(f"readout: no free column for {net}")
    for rail, inset in RAIL_X.items():
        columns[rail] = [snap(inset), snap(cell_width - inset)]
    return columns, spans


def stack_rows(rows, columns):
    """Heights of every row, ring and n-well, tracks included."""
    plan = {"rows": {}, "rings": [], "wells": []}
    y = 0.0
    previous = None
    for net, names in GROUPS:
        # gap to the previous group, and the n-well edge
        if previous is None:
            low = y + (RING_INSET if net else CAP_ROW_GAP)
        elif net is None or previous == "caps":
            low = y + CAP_ROW_GAP
        elif net == previous:
            low = y + 2 * RING_INSET
        else:
            low = y + WELL_GAP + RING_INSET
        if net == "vdd":
            if plan["wells"] and plan["wells"][-1][1] >= low - RING_INSET - 0.01:
                plan["wells"][-1][1] = None
            else:
                plan["wells"].append([low - RING_INSET, None])
        y = low + (RING_W + RING_CLEAR if net else 0.0)

        for name in names:
            units = rows[name][0]
            caps = units[0].kind == "cmim"
            pitch, below_clear, above_clear = (CAP_PITCH, CAP_BELOW, CAP_ABOVE) if caps else \
                (TRACK_PITCH, TRACK_CLEAR, TRACK_CLEAR)
            start = y
            below = pack_tracks(row_intervals(units, "below", columns))
            above = pack_tracks(row_intervals(units, "above", columns))
            tracks = {"below": {}, "above": {}}
            for i, line in enumerate(below):
                for track_net, span in line:
                    tracks["below"][track_net] = (y + TRACK_W / 2 + (len(below) - 1 - i) * pitch, span)
            y0 = y + TRACK_W / 2 + (len(below) - 1) * pitch + below_clear
            top = y0 + max(unit.geo["top_extent"] for unit in units)
            for i, line in enumerate(above):
                for track_net, span in line:
                    tracks["above"][track_net] = (top + above_clear + i * pitch, span)
            end = top + above_clear + (len(above) - 1) * pitch + TRACK_W / 2
            plan["rows"][name] = {"y0": snap(y0), "tracks": tracks, "span": (start, end), "caps": caps}
            y = end + (CAP_ROW_GAP if caps else ROW_GAP)
        y -= CAP_ROW_GAP if net is None else ROW_GAP

        # ring around the group
        if net:
            y += RING_CLEAR + RING_W
            plan["rings"].append((net, low, y))
        if net == "vdd":
            plan["wells"][-1][1] = y + RING_INSET
        previous = net or "caps"
    plan["height"] = snap(y + (RING_INSET if previous != "caps" else CAP_ROW_GAP))
    return plan


# drawing

def draw_cap(cell, unit, y0, tracks):
    """Bottom plate down on Metal5, top plate up on TopMetal1, both to Metal4 tracks."""
    cell.add(gdstk.Reference(unit.cell, (snap(unit.x + 0.6), y0)))
    (centre, _, bottom), (_, _, top) = unit.pins
    x = unit.x + centre

    # bottom plate tab to its track
    track_y = tracks["below"][bottom][0]
    upper(cell, "metal5", x - 0.3, track_y - 0.3, x + 0.3, y0 - 0.3)
    upper(cell, "via4", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)

    # top plate tab, TopVia1 onto a Metal5 pad, and down to its track
    track_y = tracks["above"][top][0]
    upper(cell, "topmetal1", x - 0.82, y0 + unit.plate_top - 0.5, x + 0.82, track_y + 0.63)
    upper(cell, "topvia1", x - 0.21, track_y - 0.21, x + 0.21, track_y + 0.21)
    upper(cell, "metal5", x - 0.31, track_y - 0.31, x + 0.31, track_y + 0.31)
    upper(cell, "via4", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)


def draw_tracks(cell, units, row, columns, reach):
    metal = "metal4" if row["caps"] else "metal2"
    for side in ("below", "above"):
        used = {pin[2] for unit in units for pin in unit.pins if pin[1] == side}
        for net in used:
            track_y, _ = row["tracks"][side][net]
            xs = [unit.x + pin[0] for unit in units for pin in unit.pins if pin[1] == side and pin[2] == net]
            xs += columns.get(net, [])
            low, high = min(xs) - 0.3, max(xs) + 0.3
            box(cell, metal, low, track_y - TRACK_W / 2, high, track_y + TRACK_W / 2)
            for x in columns.get(net, []):
                (via3 if row["caps"] else via2)(cell, x, track_y)
                reach(net, track_y)


def build(split, cells, cell_width, devices=None):
    tokens = dict(ROWS)
    order = [name for _, names in GROUPS for name in names]
    if sorted(order) != sorted(tokens):
        sys.exit("readout: every row must sit in exactly one group")
    rows = {name: place_row(tokens[name], split, cells, cell_width, devices) for name in order}
    columns, spans = plan_columns(rows, cell_width)
    plan = stack_rows(rows, columns)
    height = plan["height"]

    cell = gdstk.Cell("readout_core")
    column_span = {}

    def reach(net, y):
        low, high = column_span.get(net, (y, y))
        column_span[net] = (min(low, y), max(high, y))

    # devices and their tracks
    for name, (units, groups, _) in rows.items():
        row = plan["rows"][name]
        for unit in units:
            if row["caps"]:
                draw_cap(cell, unit, row["y0"], row["tracks"])
                continue
            draw_unit(cell, unit, row["y0"], row["tracks"])
        draw_tracks(cell, units, row, columns, reach)
        draw.draw_implants(cell, groups, row["y0"])

    # tap rings and the n-well
    for net, low, high in plan["rings"]:
        draw_ring(cell, RING_INSET, low, cell_width - RING_INSET, high, net, columns)
    for bottom, top in plan["wells"]:
        box(cell, "nwell", 0, max(bottom, 0.0), cell_width, min(top, plan["height"]))

    # columns, from the lowest to the highest track or the cell edge
    for net, (low, high) in spans.items():
        if low < 0:
            reach(net, 0.0)
        if high >= 2 * len(rows):
            reach(net, height)
    for rail in RAILS:
        reach(rail, 0.0)
        reach(rail, height)
    for net, (low, high) in column_span.items():
        low = low if low <= 0.0 else low - 0.25
        high = high if high >= height else high + 0.25
        for x in columns[net]:
            box(cell, "metal3", x - COLUMN_W / 2, low, x + COLUMN_W / 2, high)

    # port labels at the cell edge
    for net in PORTS:
        x = columns[net][0]
        low, high = column_span[net]
        at_bottom = net in RAILS or low <= 0.0
        y0, y1 = (0.0, 0.6) if at_bottom else (height - 0.6, height)
        label(cell, "metal3", net, x - COLUMN_W / 2, y0, x + COLUMN_W / 2, y1)
    return cell, plan, columns


def main():
    split = unit_split()
    tokens = {token for _, row in ROWS for token in row if token != "|"}
    variants = dict(variant_of(token, split) for token in tokens)
    cells = make_pcells(variants, "readout")

    # size the cell to its widest row
    margin = RING_INSET + RING_W + RING_CLEAR
    widest = max(place_row(row, split, cells, 0.0)[2] for _, row in ROWS)
    cell_width = snap(widest + 2 * margin + 0.05)

    print("readout: drawing readout_core")
    cell, plan, columns = build(split, cells, cell_width)

    draw.write_block(cell, OUTPUT)
    print(f"readout: readout_core {cell_width:.2f} x {plan['height']:.2f} um, "
          f"{len(columns) - len(RAILS)} signal columns")
    print(f"readout: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
