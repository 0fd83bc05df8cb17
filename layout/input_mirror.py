# Lavix input mirror layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (RING_W, box, draw_ring, draw_unit, label, make_pcells, pack_tracks,  # noqa: E402
                  place_row, row_intervals, snap, via2, via3)
import draw  # noqa: E402

# device tables, as in the input mirror schematic
# MOS: kind, W (um), L (um), fingers, drain, gate, source
# rppd: kind, w (um), l (um), segments in series, first end, -, second end
# A swap switch's drain is its diode side, which gets the fewer stripes. The
# source resistors are drawn in one piece, because each extra segment adds two
# contact heads (70 Ohm), which lift the pins by 1.4 mV at full scale.
PAIR = {
    "XD{k}P": ("nmos", 80, 1, 8, "dp{k}", "dp{k}", "s{k}"),
    "XD{k}N": ("nmos", 80, 1, 8, "dn{k}", "dn{k}", "s{k}"),
    "XS{k}A": ("pmos", 64, 0.13, 8, "dp{k}", "straight", "inp{k}"),
    "XS{k}B": ("pmos", 64, 0.13, 8, "dn{k}", "straight", "inn{k}"),
    "XS{k}C": ("pmos", 64, 0.13, 8, "dn{k}", "crossed", "inp{k}"),
    "XS{k}D": ("pmos", 64, 0.13, 8, "dp{k}", "crossed", "inn{k}"),
    "XR{k}": ("rppd", 1, 52, 1, "s{k}", None, "vss"),
    "XJ{k}P": ("rppd", 1, 1, 1, "dp{k}", None, "xp{k}"),
    "XJ{k}N": ("rppd", 1, 1, 1, "dn{k}", None, "xn{k}"),
}

BIAS = {
    "XD0P": ("nmos", 80, 0.5, 8, "ix0p", "ix0p", "s0"),
    "XD0N": ("nmos", 80, 0.5, 8, "ix0n", "ix0n", "s0"),
    "XMS0": ("nmos", 0.6, 0.2, 1, "s0", "pdb", "r0"),
    "XR0": ("rppd", 1, 70.6, 1, "r0", None, "vss"),
    "XJ0P": ("rppd", 1, 1, 1, "ix0p", None, "xp0"),
    "XJ0N": ("rppd", 1, 1, 1, "ix0n", None, "xn0"),
    "XMP0P": ("nmos", 0.5, 0.13, 1, "vdd", "pd", "ix0p"),
    "XMP0N": ("nmos", 0.5, 0.13, 1, "vdd", "pd", "ix0n"),
}

LOGIC = {
    "XMI1": ("pmos", 0.5, 0.13, 1, "pdb", "pd", "vdd"),
    "XMI2": ("nmos", 0.3, 0.13, 1, "pdb", "pd", "vss"),
    "XMI3": ("pmos", 1, 0.13, 1, "swapb", "swap", "vdd"),
    "XMI4": ("nmos", 0.5, 0.13, 1, "swapb", "swap", "vss"),
    "XMI5": ("pmos", 4, 0.13, 1, "straight", "swapb", "vdd"),
    "XMI6": ("nmos", 2, 0.13, 1, "straight", "swapb", "vss"),
    "XMI7": ("pmos", 4, 0.13, 1, "nor", "swap", "vdd"),
    "XMI8": ("pmos", 4, 0.13, 1, "crossed", "pd", "nor"),
    "XMI9": ("nmos", 2, 0.13, 1, "crossed", "swap", "vss"),
    "XMI10": ("nmos", 2, 0.13, 1, "crossed", "pd", "vss"),
}

# sections of each slot, bottom to top: the net of their tap ring and their rows
# A ring on any net but vss is an ntap ring in its own n-well. The switches of
# each pin sit in a well on that pin.
PAIR_SECTIONS = [
    ("inp{k}", [("switch_pa", ["XS{k}A", "XS{k}C", "XS{k}C", "XS{k}A"]),
                ("switch_pb", ["XS{k}C", "XS{k}A", "XS{k}A", "XS{k}C"])]),
    ("inn{k}", [("switch_na", ["XS{k}B", "XS{k}D", "XS{k}D", "XS{k}B"]),
                ("switch_nb", ["XS{k}D", "XS{k}B", "XS{k}B", "XS{k}D"])]),
    ("vss", [("diode_a", ["~XD{k}P", "XD{k}P", "XD{k}N", "XD{k}N", "XD{k}P", "~XD{k}P"]),
             ("diode_b", ["~XD{k}N", "XD{k}N", "XD{k}P", "XD{k}P", "XD{k}N", "~XD{k}N"]),
             ("source", ["~XR{k}", "XR{k}", "~XR{k}"]),
             ("gate", ["XJ{k}P", "XJ{k}N"])]),
]

BIAS_SECTIONS = [
    ("vss", [("diode", ["~XD0P", "XD0P", "XD0N", "XD0N", "XD0P", "XD0P", "XD0N", "XD0N", "XD0P", "~XD0P"]),
             ("switch", ["XMP0P", "XMS0", "XMP0N"]),
             ("source", ["~XR0", "XR0", "~XR0"]),
             ("gate", ["XJ0P", "XJ0N"])]),
]

LOGIC_SECTIONS = [
    ("vdd", [("logic_p", ["XMI1", "XMI3", "XMI5", "XMI7", "XMI8"])]),
    ("vss", [("logic_n", ["XMI2", "XMI4", "XMI6", "XMI9", "XMI10"])]),
]

# vertical wires (Metal3) of each slot, from its centre
# The pins xp and xn sit under the array's input columns.
PAIR_COLUMNS = {"xp{k}": -6.5, "inp{k}": -5.5, "dp{k}": -4.5, "straight": -2.5, "s{k}": 0.0,
                "crossed": 2.5, "dn{k}": 4.5, "inn{k}": 5.5, "xn{k}": 6.5}
BIAS_COLUMNS = {"xp0": -6.5, "ix0p": -5.5, "pd": -3.5, "pdb": -2.5, "vdd": -1.5, "s0": 0.0,
                "r0": 1.5, "ix0n": 5.5, "xn0": 6.5}
LOGIC_COLUMNS = {"pd": -3.5, "swap": -2.5, "swapb": -1.5, "pdb": -0.5, "straight": 0.5,
                 "crossed": 1.5, "vdd": 2.5}

# pins of each slot and the edge they leave by
PAIR_PINS = {"inp{k}": "bottom", "inn{k}": "bottom", "xp{k}": "top", "xn{k}": "top"}
BIAS_PINS = {"ix0p": "bottom", "ix0n": "bottom", "xp0": "top", "xn0": "top"}
LOGIC_PINS = {"pd": "bottom", "swap": "bottom"}

# buses (Metal4) along the block, and their widths
BUSES = {"vss": 1.5, "straight": 0.6, "crossed": 0.6, "pd": 0.6, "pdb": 0.6, "vdd": 1.5}
BUS_PITCH = 2.5

# slots under the synapse array, at its pitch (um)
# The swap and power-down logic sits under the replica, which has no pins of
# its own.
SLOT_W = 33.19
END_W = 6.95
PAIRS = 8
SLOTS = ["bias", "pair1", "logic"] + [f"pair{k}" for k in range(2, PAIRS + 1)]

# rules and pitches (um)
TRACK_W = 0.28
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.5
COLUMN_W = 0.3
RING_INSET = 0.3
RING_CLEAR = 0.6
WELL_ENCLOSE = 0.3
WELL_EDGE = 0.9         # half the space between n-wells on different nets
ROW_GAP = 0.5
RAIL_X = 1.0
SECTION_GAP = {(True, True): 1.8, (True, False): 1.2, (False, True): 1.2, (False, False): 0.6}

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "input_mirror.gds"


def pair_devices(k):
    """Device table of input pair k, with its own names and nets."""
    devices = {}
    for name, (kind, width, length, count, *nets) in PAIR.items():
        nets = [net.format(k=k) if net else None for net in nets]
        devices[name.format(k=k)] = (kind, width, length, count, *nets)
    return devices


def slot_spec(slot):
    """Devices, sections, column offsets and edge pins of one slot."""
    if slot == "bias":
        return BIAS, BIAS_SECTIONS, BIAS_COLUMNS, BIAS_PINS
    if slot == "logic":
        return LOGIC, LOGIC_SECTIONS, LOGIC_COLUMNS, LOGIC_PINS
    k = int(slot[4:])
    sections = [(ring.format(k=k), [(row, [token.format(k=k) for token in tokens]) for row, tokens in rows])
                for ring, rows in PAIR_SECTIONS]
    columns = {net.format(k=k): x for net, x in PAIR_COLUMNS.items()}
    pins = {net.format(k=k): edge for net, edge in PAIR_PINS.items()}
    return pair_devices(k), sections, columns, pins


def slot_rows(sections):
    return [row for _, rows in sections for row in rows]


def pin_positions():
    """x of every edge pin in the block, by net."""
    positions = {}
    for index, slot in enumerate(SLOTS):
        _, _, offsets, pins = slot_spec(slot)
        for net in pins:
            positions[net] = snap(END_W + index * SLOT_W + snap(SLOT_W / 2 + offsets[net]))
    return positions


# one slot: rings, rows, tracks and columns

def plan_slot(slot, cells):
    """Rows and rings of one slot, stacked bottom to top."""
    devices, sections, offsets, pins = slot_spec(slot)
    split = draw.unit_split(slot_rows(sections), devices)
    placed = {name: place_row(tokens, split, cells, SLOT_W, devices) for name, tokens in slot_rows(sections)}

    # nets that leave their row, each on its column
    seen = {}
    for name, (units, _, _) in placed.items():
        for unit in units:
            for _, side, net in unit.pins:
                seen.setdefault(net, set()).add((name, side))
    rings = {ring for ring, _ in sections}
    nets = {net for net, places in seen.items() if len(places) > 1 or net in offsets} | rings
    lost = nets - set(offsets) - {"vss"}
    if lost:
        sys.exit(f"input_mirror: {slot} has no column for {sorted(lost)}")
    columns = {net: [snap(SLOT_W / 2 + offsets[net])] for net in nets if net in offsets}
    columns["vss"] = [RAIL_X, snap(SLOT_W - RAIL_X)]

    plan = {"slot": slot, "rows": {}, "sections": [], "columns": columns, "nets": nets, "pins": pins}
    y, below = 0.0, None
    for ring, rows in sections:
        well = ring != "vss"
        y += SECTION_GAP[(below, well)] if below is not None else (WELL_EDGE if well else RING_INSET)
        low = y + (WELL_ENCLOSE if well else 0.0)
        inset = WELL_EDGE + WELL_ENCLOSE if well else RING_INSET
        y = low + RING_W + RING_CLEAR
        for name, _ in rows:
            units, groups, width = placed[name]
            if width + 2 * (inset + RING_W + RING_CLEAR) > SLOT_W:
                sys.exit(f"input_mirror: row {name} of {slot} is {width:.2f} um wide")

            # tracks below and above the devices
            start = y
            lines = {side: pack_tracks(row_intervals(units, side, columns)) for side in ("below", "above")}
            tracks = {"below": {}, "above": {}}
            for i, line in enumerate(lines["below"]):
                for net, span in line:
                    tracks["below"][net] = (y + TRACK_W / 2 + (len(lines["below"]) - 1 - i) * TRACK_PITCH, span)
            y0 = y + TRACK_W / 2 + (len(lines["below"]) - 1) * TRACK_PITCH + TRACK_CLEAR
            top = y0 + max(unit.geo["top_extent"] for unit in units)
            for i, line in enumerate(lines["above"]):
                for net, span in line:
                    tracks["above"][net] = (top + 0.5 + i * TRACK_PITCH, span)
            end = top + 0.5 + (len(lines["above"]) - 1) * TRACK_PITCH + TRACK_W / 2
            plan["rows"][name] = {"units": units, "groups": groups, "y0": snap(y0), "tracks": tracks,
                                  "span": (start, end)}
            y = end + ROW_GAP
        high = y - ROW_GAP + RING_CLEAR + RING_W
        plan["sections"].append((ring, inset, low, high))
        y = high + (WELL_ENCLOSE if well else 0.0)
        below = well
    plan["height"] = snap(y + (WELL_EDGE if below else RING_INSET))
    return plan


def draw_slot(name, plan, height, buses):
    """One slot's cell, its columns running to the buses and to the block's edges."""
    cell = gdstk.Cell(name)
    columns, nets = plan["columns"], plan["nets"]
    column_span = {}

    def reach(net, y):
        low, high = column_span.get(net, (y, y))
        column_span[net] = (min(low, y), max(high, y))

    # devices and their tracks
    for row in plan["rows"].values():
        y0 = row["y0"]
        for unit in row["units"]:
            draw_unit(cell, unit, y0, row["tracks"])
        for side in ("below", "above"):
            for net, (track_y, _) in row["tracks"][side].items():
                xs = [unit.x + x for unit in row["units"] for x, pin_side, pin_net in unit.pins
                      if pin_side == side and pin_net == net]
                xs += columns.get(net, [])
                low, high = min(xs) - 0.3, max(xs) + 0.3
                if high - low < 0.6:
                    low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
                box(cell, "metal2", low, track_y - TRACK_W / 2, high, track_y + TRACK_W / 2)
                for x in columns.get(net, []):
                    via2(cell, x, track_y)
                    reach(net, track_y)

        # implants and blocks of resistor groups, implant of PMOS groups
        for group in row["groups"]:
            x0 = group[0].x
            x1 = group[-1].x + group[-1].width
            if group[0].kind == "rppd":
                top = y0 + max(unit.geo["body_top"] for unit in group)
                box(cell, "psd", x0 - 0.18, y0 - 0.61, x1 + 0.18, top + 0.61)
                box(cell, "extblock", x0 - 0.2, y0 - 0.61, x1 + 0.2, top + 0.61)
                box(cell, "salblock", x0 - 0.2, y0, x1 + 0.2, top)
            elif group[0].kind == "pmos":
                top = y0 + max(unit.geo["height"] for unit in group)
                box(cell, "psd", x0 - 0.18, y0 - 0.3, x1 + 0.18, top + 0.3)

    # tap rings, and the n-well around each ntap ring
    for ring, inset, low, high in plan["sections"]:
        draw_ring(cell, inset, low, SLOT_W - inset, high, ring, columns)
        if ring != "vss":
            box(cell, "nwell", inset - WELL_ENCLOSE, low - WELL_ENCLOSE,
                SLOT_W - inset + WELL_ENCLOSE, high + WELL_ENCLOSE)
        reach(ring, low + RING_W / 2)
        reach(ring, high - RING_W / 2)

    # columns, from the lowest to the highest track, bus or edge
    for net in nets:
        if net in buses:
            reach(net, buses[net])
        if plan["pins"].get(net) == "bottom":
            reach(net, 0.0)
        if plan["pins"].get(net) == "top":
            reach(net, height)
    for net, (low, high) in column_span.items():
        low = low if low <= 0.0 else low - 0.25
        high = high if high >= height else high + 0.25
        for x in columns[net]:
            box(cell, "metal3", x - COLUMN_W / 2, low, x + COLUMN_W / 2, high)
    return cell


def main():
    specs = {slot: slot_spec(slot) for slot in SLOTS}
    variants = {}
    for devices, sections, _, _ in specs.values():
        split = draw.unit_split(slot_rows(sections), devices)
        for _, tokens in slot_rows(sections):
            variants.update(draw.variant_of(token, split, devices) for token in tokens)
    cells = make_pcells(variants, "input_mirror")

    print("input_mirror: stacking the slots")
    plans = {slot: plan_slot(slot, cells) for slot in SLOTS}
    height = max(plan["height"] for plan in plans.values())
    middle = plans["pair1"]["height"] / 2
    buses = {net: snap(middle + (i - (len(BUSES) - 1) / 2) * BUS_PITCH) for i, net in enumerate(BUSES)}

    # place the slots under the synapses
    top = gdstk.Cell("input_mirror")
    total = snap(2 * END_W + len(SLOTS) * SLOT_W)
    bus_taps = {net: [] for net in BUSES}
    for index, slot in enumerate(SLOTS):
        print(f"input_mirror: drawing slot {slot}")
        plan = plans[slot]
        origin = snap(END_W + index * SLOT_W)
        top.add(gdstk.Reference(draw_slot(f"input_mirror_{slot}", plan, height, buses), (origin, 0)))
        for net, xs in plan["columns"].items():
            if net in BUSES:
                bus_taps[net] += [origin + x for x in xs]

        # pins at the edges
        for net, edge in plan["pins"].items():
            x = origin + plan["columns"][net][0]
            y = 0.0 if edge == "bottom" else height - 0.6
            label(top, "metal3", net, x - COLUMN_W / 2, y, x + COLUMN_W / 2, y + 0.6)

    # buses along the block, with a via to each column
    for net, y in buses.items():
        half = BUSES[net] / 2
        if net in ("vss", "vdd"):
            low, high = 0.0, total
            label(top, "metal4", net, 0.2, y - half, 1.2, y + half)
        else:
            low, high = min(bus_taps[net]) - 0.5, max(bus_taps[net]) + 0.5
        box(top, "metal4", low, y - half, high, y + half)
        for x in bus_taps[net]:
            via3(top, x, y)

    # write the block and its cells
    draw.write_block(top, OUTPUT)
    print(f"input_mirror: slot {SLOT_W:.2f} um wide, block {total:.2f} x {height:.2f} um")
    print(f"input_mirror: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
