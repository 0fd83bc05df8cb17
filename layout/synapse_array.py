# Lavix synapse array layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (PAD_M2, RING_W, apart, assign_pins, box, draw_implants, draw_ring, draw_unit, label,  # noqa: E402,F401
                  make_pcells, pack_tracks, place_row as place_units, row_intervals, snap, via1, via2, via3)
import draw  # noqa: E402

# device table, as in the synapse schematic
# MOS: kind, W (um), L (um), fingers, drain, gate, source
# rppd: kind, w (um), l (um), segments in series, first end, -, second end
# A chain runs from its first end at the left, so XR4 is listed from its vss
# end, which makes the degeneration row a mirror image of itself.
DEVICES = {
    "XM1": ("nmos", 40, 1, 4, "sump", "xp", "ta"),
    "XM2": ("nmos", 40, 1, 4, "sumn", "xn", "ta"),
    "XM3": ("nmos", 40, 1, 4, "sump", "xn", "tb"),
    "XM4": ("nmos", 40, 1, 4, "sumn", "xp", "tb"),
    "XM5": ("nmos", 10, 1, 10, "ta", "vbn", "ra"),
    "XM6": ("nmos", 10, 1, 10, "tb", "vbn", "rb"),
    "XR3": ("rppd", 2, 50.2, 4, "ra", None, "vss"),
    "XR4": ("rppd", 2, 50.2, 4, "vss", None, "rb"),
    "XM20": ("pmos", 0.3, 0.13, 1, "vss", "vbn", "ta"),
    "XM21": ("pmos", 0.3, 0.13, 1, "vss", "vbn", "tb"),
    "XM7": ("pmos", 12, 1, 6, "sa", "vbp", "vdd"),
    "XM8": ("pmos", 12, 1, 6, "sb", "vbp", "vdd"),
    "XM9": ("pmos", 64, 1, 4, "ta", "wn", "sa"),
    "XM10": ("pmos", 64, 1, 4, "tb", "wp", "sb"),
    "XR1": ("rppd", 0.5, 71, 4, "sa", None, "sc"),
    "XR2": ("rppd", 0.5, 71, 4, "sc", None, "sb"),
}

# rows of one synapse, bottom to top
# A device's fingers (segments) are split evenly over its places; "~X" is a
# dummy finger like X, tied to the rail, and "|" starts a new well group.
# The sinks sit just under the weight row, which keeps the vbn column up to
# the tail clamps short, and their degeneration resistors sit under them.
SYNAPSE_ROWS = [
    ("quad", ["~XM1", "XM1", "XM2", "XM3", "XM4", "XM4", "XM3", "XM2", "XM1", "~XM1"]),
    ("degeneration", ["~XR3", "XR3", "XR4", "XR4", "XR3", "XR4", "XR3", "XR3", "XR4", "~XR3"]),
    ("sink_a", ["~XM5"] + ["XM5", "XM6"] * 5 + ["~XM5"]),
    ("sink_b", ["~XM5"] + ["XM6", "XM5"] * 5 + ["~XM5"]),
    ("weight", ["~XM9", "XM9", "XM10", "XM10", "XM9", "|",
                "~XR1", "XR1", "XR2", "XR2", "XR1", "XR1", "XR2", "XR2", "XR1", "~XR1", "|",
                "XM9", "XM10", "XM10", "XM9", "~XM9"]),
    ("tail", ["~XM7", "XM20", "XM7", "XM8", "XM8", "XM7", "XM21", "~XM7"]),
]

# dummy column at each end of the array
END_ROWS = [
    ("quad", ["~XM1", "~XM1"]),
    ("degeneration", ["~XR3", "~XR3"]),
    ("sink_a", ["~XM5", "~XM5"]),
    ("sink_b", ["~XM5", "~XM5"]),
    ("weight", ["~XM9", "~XM9"]),
    ("tail", ["~XM7", "~XM7"]),
]

# synapses from left to right, with the index of their input pins
# The replica sits beside synapse 1, whose inputs it shares, and puts both
# quad outputs on sumr.
SYNAPSES = [("XS0", 0), ("XS1", 1), ("XSR", 1)] + [(f"XS{k}", k) for k in range(2, 9)]

# fixed track order where coupling matters, nearest the devices first
# The summing wires sit on lines of their own, each with a vss line on one
# side and an empty line on the other, so both see the same load. The tail
# nodes ta and tb get matching neighbours in every row they run along, and a
# vss line keeps each sink row's wires off the vbn line of the row below.
TRACK_ORDER = {
    ("quad", "below"): ["ta", "tb", None, "sump", "vss", "sumn"],
    ("degeneration", "below"): ["vss", ("ra", "rb")],
    ("sink_a", "below"): ["ra", "ta", "tb", "rb", "vss"],
    ("sink_b", "below"): ["ra", "ta", "tb", "rb", "vss"],
    ("weight", "below"): ["vss", "vdd", "sa", "ta", "tb", "sb"],
    ("tail", "below"): ["vdd", "sa", ("ta", "tb"), "sb", "vss"],
}

# vertical wires (Metal3) of each synapse, left to right, mirrored about the middle
COLUMNS = ["xp", "sump", "ta", "ra", "sa", "wn", "vbn", "vbp", "wp", "sb", "rb", "tb", "sumn", "xn"]
PORT_EDGE = {"xp": "bottom", "xn": "bottom", "wp": "top", "wn": "top"}

# rules and pitches (um)
TRACK_W = 0.28          # Metal2 tracks
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.5       # device edge to the nearest track
COLUMN_W = 0.3          # Metal3 columns
COLUMN_PITCH = 1.0
RING_INSET = 0.3        # cell edge or well edge to a ring
RING_CLEAR = 0.6        # ring to the rows inside
WELL_GAP = 1.2          # NMOS ring to the n-well
ROW_GAP = 0.5
RAIL_X = {"vss": 1.0, "vdd": 1.7}   # from each cell edge
BUS_W = {"sump": 0.6, "sumn": 0.6, "sumr": 0.6, "vbn": 0.6, "vbp": 0.6, "vss": 1.5, "vdd": 1.5}

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "synapse_array.gds"


# units: one PCell instance each

def unit_split():
    """Fingers (or segments) of each device per place in the synapse rows."""
    return draw.unit_split(SYNAPSE_ROWS, DEVICES)


def variant_of(token, split):
    return draw.variant_of(token, split, DEVICES)


def place_row(tokens, split, cells, cell_width, devices=None):
    """Units of one row; devices, where given, sets only their pins' nets."""
    return place_units(tokens, split, cells, cell_width, DEVICES, pins=devices)


def stack_rows(rows, columns):
    """Heights of the synapse rows, tracks included; the end cells reuse them."""
    plan = {"rows": {}}
    y = RING_INSET + RING_W + RING_CLEAR
    for name, (units, _, _) in rows.items():
        if name == "weight":
            plan["nmos"] = (RING_INSET, y - ROW_GAP + RING_CLEAR + RING_W)
            well_bottom = plan["nmos"][1] + WELL_GAP
            y = well_bottom + RING_INSET + RING_W + RING_CLEAR
        if name == "tail":
            leg_top = y - ROW_GAP + RING_CLEAR + RING_W
            plan["legs"] = (plan["legs"][0], leg_top)
            y = leg_top + 2 * RING_INSET + RING_W + RING_CLEAR
        start = y
        below = pack_tracks(row_intervals(units, "below", columns), TRACK_ORDER.get((name, "below"), ()))
        above = pack_tracks(row_intervals(units, "above", columns), TRACK_ORDER.get((name, "above"), ()))
        tracks = {"below": {}, "above": {}}
        for i, line in enumerate(below):
            for net, span in line:
                tracks["below"][net] = (y + TRACK_W / 2 + (len(below) - 1 - i) * TRACK_PITCH, span)
        y0 = y + TRACK_W / 2 + (len(below) - 1) * TRACK_PITCH + TRACK_CLEAR
        top = y0 + max(unit.geo["top_extent"] for unit in units)
        for i, line in enumerate(above):
            for net, span in line:
                tracks["above"][net] = (top + 0.5 + i * TRACK_PITCH, span)
        end = top + 0.5 + (len(above) - 1) * TRACK_PITCH + TRACK_W / 2
        plan["rows"][name] = {"y0": snap(y0), "tracks": tracks, "span": (start, end)}
        if name == "weight":
            plan["legs"] = (start - RING_CLEAR - RING_W, None)
        y = end + ROW_GAP
    plan["tail"] = (plan["legs"][1] + 2 * RING_INSET, y - ROW_GAP + RING_CLEAR + RING_W)
    plan["height"] = snap(plan["tail"][1] + 2 * RING_INSET)

    # buses over the rows they feed
    quad = plan["rows"]["quad"]["y0"]
    finger = rows["quad"][0][1].geo["height"]
    plan["bus"] = {
        "sump": quad + finger * 0.15, "sumr": quad + finger * 0.5, "sumn": quad + finger * 0.85,
        "vss": plan["rows"]["degeneration"]["y0"] + rows["degeneration"][0][1].geo["height"] / 2,
        "vbn": plan["rows"]["sink_a"]["y0"] + 0.5,
        "vdd": plan["rows"]["weight"]["y0"] + rows["weight"][0][1].geo["height"] / 2,
        "vbp": plan["rows"]["tail"]["y0"] + 1.0,
    }
    plan["bus"] = {net: snap(y) for net, y in plan["bus"].items()}
    return plan


# drawing


def column_positions(cell_width, nets):
    centre = cell_width / 2
    positions = {net: [snap(centre + (i - (len(COLUMNS) - 1) / 2) * COLUMN_PITCH)]
                 for i, net in enumerate(COLUMNS) if net in nets}
    for rail, inset in RAIL_X.items():
        positions[rail] = [snap(inset), snap(cell_width - inset)]
    return positions


def build_cell(name, row_specs, split, cells, cell_width, plan=None, ports=True, devices=DEVICES):
    """One synapse, or an end column, with its rows, rings, wells and columns."""
    rows = {}
    for row_name, tokens in row_specs:
        rows[row_name] = place_row(tokens, split, cells, cell_width, devices)

    # nets that leave their row, or the cell
    seen = {}
    for row_name, (units, _, _) in rows.items():
        for unit in units:
            for _, side, net in unit.pins:
                seen.setdefault(net, set()).add((row_name, side))
    nets = {net for net, places in seen.items() if len(places) > 1 or net in COLUMNS}
    lost = nets - set(COLUMNS) - set(RAIL_X)
    if lost:
        sys.exit(f"synapse_array: {name} has no column for {sorted(lost)}")
    columns = column_positions(cell_width, nets)

    if plan is None:
        plan = stack_rows(rows, columns)
    else:
        for row_name, (units, _, _) in rows.items():
            for side in ("below", "above"):
                for net in {pin[2] for unit in units for pin in unit.pins if pin[1] == side}:
                    if net not in plan["rows"][row_name]["tracks"][side]:
                        sys.exit(f"synapse_array: {name} needs a {net} track {side} row {row_name}")

    cell = gdstk.Cell(name)
    column_span = {}

    def reach(net, y):
        low, high = column_span.get(net, (y, y))
        column_span[net] = (min(low, y), max(high, y))

    # devices and their tracks
    for row_name, (units, groups, _) in rows.items():
        row = plan["rows"][row_name]
        y0 = row["y0"]
        for unit in units:
            draw_unit(cell, unit, y0, row["tracks"])
        for side in ("below", "above"):
            used = {pin[2] for unit in units for pin in unit.pins if pin[1] == side}
            for net in used:
                track_y, _ = row["tracks"][side][net]
                xs = [unit.x + pin[0] for unit in units for pin in unit.pins if pin[1] == side and pin[2] == net]
                xs += columns.get(net, []) if net in nets else []
                low, high = min(xs) - 0.3, max(xs) + 0.3
                if high - low < 0.6:
                    low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
                box(cell, "metal2", low, track_y - TRACK_W / 2, high, track_y + TRACK_W / 2)
                if net in nets:
                    for x in columns[net]:
                        via2(cell, x, track_y)
                    reach(net, track_y)

        # implants and blocks of resistor groups, well of PMOS groups
        draw_implants(cell, groups, y0)

    # NMOS ring, PMOS rings and the n-well
    nmos_low, nmos_high = plan["nmos"]
    draw_ring(cell, RING_INSET, nmos_low, cell_width - RING_INSET, nmos_high, "vss", columns)
    reach("vss", nmos_low + RING_W / 2)
    reach("vss", nmos_high - RING_W / 2)

    leg_low, leg_high = plan["legs"]
    tail_low, tail_high = plan["tail"]
    wells = []
    for group in rows["weight"][1]:
        if not group or group[0].kind != "pmos":
            continue
        x0 = group[0].x - RING_CLEAR - RING_W
        x1 = group[-1].x + group[-1].width + RING_CLEAR + RING_W
        if x0 < 2 * RING_INSET + RING_W:
            x0 = RING_INSET
        if x1 > cell_width - 2 * RING_INSET - RING_W:
            x1 = cell_width - RING_INSET
        draw_ring(cell, x0, leg_low, x1, leg_high, "vdd", columns)
        wells.append((x0 - RING_INSET, leg_low - RING_INSET, x1 + RING_INSET, tail_low - RING_INSET))
    draw_ring(cell, RING_INSET, tail_low, cell_width - RING_INSET, tail_high, "vdd", columns)
    wells.append((0, tail_low - RING_INSET, cell_width, tail_high + RING_INSET))
    for left, bottom, right, top in wells:
        box(cell, "nwell", max(left, 0), bottom, min(right, cell_width), top)
    for low, high in (plan["legs"], plan["tail"]):
        reach("vdd", low + RING_W / 2)
        reach("vdd", high - RING_W / 2)

    # columns, from the lowest to the highest track, bus or edge
    if ports:
        for net in nets:
            if net in plan["bus"]:
                reach(net, plan["bus"][net])
            if net in ("sump", "sumn"):
                for bus in ("sump", "sumn", "sumr"):
                    reach(net, plan["bus"][bus])
            if PORT_EDGE.get(net) == "bottom":
                reach(net, 0.0)
            if PORT_EDGE.get(net) == "top":
                reach(net, plan["height"])
    for rail in ("vss", "vdd"):
        reach(rail, plan["bus"][rail])
    for net, (low, high) in column_span.items():
        low = low if low <= 0.0 else low - 0.25
        high = high if high >= plan["height"] else high + 0.25
        for x in columns[net]:
            box(cell, "metal3", x - COLUMN_W / 2, low, x + COLUMN_W / 2, high)

    return cell, plan, columns, rows


def main():
    split = unit_split()
    tokens = {token for _, row in SYNAPSE_ROWS + END_ROWS for token in row if token != "|"}
    variants = dict(variant_of(token, split) for token in tokens)
    cells = make_pcells(variants, "synapse_array")

    # size the cells to their widest row
    margin = RING_INSET + RING_W + RING_CLEAR
    widths = {}
    for name, row_specs in (("synapse", SYNAPSE_ROWS), ("end", END_ROWS)):
        widest = max(place_row(row, split, cells, 0.0)[2] for _, row in row_specs)
        widths[name] = snap(widest + 2 * margin + 0.05)
    synapse_width, end_width = widths["synapse"], widths["end"]

    print("synapse_array: drawing the synapse cell")
    synapse, plan, columns, _ = build_cell("synapse", SYNAPSE_ROWS, split, cells, synapse_width)
    print("synapse_array: drawing the end columns")
    end, _, end_columns, _ = build_cell("synapse_end", END_ROWS, split, cells, end_width, plan=plan, ports=False)

    top = gdstk.Cell("synapse_array")
    height = plan["height"]

    # place the end columns and the synapses
    top.add(gdstk.Reference(end, (0, 0)))
    origins = []
    x = end_width
    for instance, _ in SYNAPSES:
        top.add(gdstk.Reference(synapse, (snap(x), 0)))
        origins.append(snap(x))
        x += synapse_width
    top.add(gdstk.Reference(end, (snap(x), 0)))
    total = snap(x + end_width)

    # buses along the array, with a via to each synapse's column
    for net, y in plan["bus"].items():
        half = BUS_W[net] / 2
        box(top, "metal4", 0, y - half, total, y + half)
        label(top, "metal4", net, 0.2, y - half, 1.2, y + half)
    for (instance, _), origin in zip(SYNAPSES, origins):
        taps = {"sump": "sump", "sumn": "sumn", "vbn": "vbn", "vbp": "vbp", "vss": "vss", "vdd": "vdd"}
        if instance == "XSR":
            taps.update(sump="sumr", sumn="sumr")
        for net, bus in taps.items():
            for cx in columns[net]:
                via3(top, origin + cx, plan["bus"][bus])
    for origin in (0.0, total - end_width):
        for rail in ("vss", "vdd"):
            for cx in end_columns[rail]:
                via3(top, origin + cx, plan["bus"][rail])

    # input pins at the edges
    for (instance, k), origin in zip(SYNAPSES, origins):
        if instance == "XSR":
            continue
        for net in ("xp", "xn"):
            cx = origin + columns[net][0]
            label(top, "metal3", f"{net}{k}", cx - COLUMN_W / 2, 0.0, cx + COLUMN_W / 2, 0.6)
        for net in ("wp", "wn"):
            cx = origin + columns[net][0]
            label(top, "metal3", f"{net}{k}", cx - COLUMN_W / 2, height - 0.6, cx + COLUMN_W / 2, height)

    # tie the replica's inputs to synapse 1's below and above the array
    first = origins[[name for name, _ in SYNAPSES].index("XS1")]
    replica = origins[[name for name, _ in SYNAPSES].index("XSR")]
    for i, net in enumerate(("xp", "xn", "wp", "wn")):
        level = i % 2 + 1
        y = -level * 0.8 if net.startswith("x") else height + level * 0.8
        for origin in (first, replica):
            cx = origin + columns[net][0]
            box(top, "metal3", cx - COLUMN_W / 2, min(y - 0.25, 0.0 if y < 0 else height),
                cx + COLUMN_W / 2, max(y + 0.25, 0.0 if y < 0 else height))
            via3(top, cx, y)
        low = first + columns[net][0] - 0.25
        high = replica + columns[net][0] + 0.25
        box(top, "metal4", low, y - 0.2, high, y + 0.2)

    # write the array and its cells
    draw.write_block(top, OUTPUT)
    print(f"synapse_array: synapse {synapse_width:.2f} x {height:.2f} um, "
          f"array {total:.2f} x {height:.2f} um")
    print(f"synapse_array: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
