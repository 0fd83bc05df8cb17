# Lavix weight swap layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (RING_W, box, draw_ring, draw_unit, label, make_pcells, pack_tracks,  # noqa: E402
                  place_row, row_intervals, snap, via2, via3)
import draw  # noqa: E402
import synapse_array  # noqa: E402

PAIRS = range(1, 9)


# device table, as in the weight swap schematic
# MOS: kind, W (um), L (um), fingers, drain, gate, source
def pair_devices(k):
    return {
        f"XS{k}A": ("nmos", 4, 0.13, 1, f"wp{k}", "swapb", f"wsp{k}"),
        f"XS{k}B": ("nmos", 4, 0.13, 1, f"wn{k}", "swapb", f"wsn{k}"),
        f"XS{k}C": ("nmos", 4, 0.13, 1, f"wp{k}", "swap", f"wsn{k}"),
        f"XS{k}D": ("nmos", 4, 0.13, 1, f"wn{k}", "swap", f"wsp{k}"),
    }


DEVICES = {
    "XMI1": ("pmos", 1, 0.13, 1, "swapb", "swap", "vdd"),
    "XMI2": ("nmos", 0.5, 0.13, 1, "swapb", "swap", "vss"),
}
for _k in PAIRS:
    DEVICES.update(pair_devices(_k))

# rows, each centred on its own place
# The straight switches flank the crossed ones, so both pairs share a centroid.
PAIR_ORDER = ["~A", "A", "C", "D", "B", "~A"]


def pair_row(k):
    return [f"~XS{k}{token[1:]}" if token.startswith("~") else f"XS{k}{token}" for token in PAIR_ORDER]


ROWS = [(f"pair{k}", pair_row(k)) for k in PAIRS] + [("inverter_p", ["XMI1"]), ("inverter_n", ["XMI2"])]

# fixed track order, nearest the devices first
# The pins' own tracks lie nearest the devices and the array side's below
# them, so a pin's column above and its array column below share one x.
TRACK_ORDER = {
    "below": [tuple(f"wp{k}" for k in PAIRS), tuple(f"wn{k}" for k in PAIRS),
              tuple(f"wsp{k}" for k in PAIRS), tuple(f"wsn{k}" for k in PAIRS), ("vss", "vdd")],
    "above": ["swapb", "swap", "vss"],
}

# the array's drawn cells (um), checked against its GDS by the tests
ARRAY_END = 6.95
ARRAY_PITCH = 33.19
WIDTH = snap(2 * ARRAY_END + len(synapse_array.SYNAPSES) * ARRAY_PITCH)

# rules and pitches (um)
TRACK_W = 0.28
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.5
COLUMN_W = 0.3
RING_INSET = 0.3
RING_CLEAR = 0.6
WELL_GAP = 1.2
BUS_W = 1.0
INVERTER_X = 12.0       # XMI2, with the swap and swapb columns to its right
SWAP_X = 16.0
SWAPB_X = 18.0

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "weight_swap.gds"


def pin_positions():
    """x of each pair's pins, over the array's wp{k} and wn{k} columns."""
    synapse = synapse_array.COLUMNS
    middle = (len(synapse) - 1) / 2
    offsets = {net: ARRAY_PITCH / 2 + (synapse.index(net) - middle) * synapse_array.COLUMN_PITCH
               for net in ("wp", "wn")}
    slots = [name for name, _ in synapse_array.SYNAPSES]
    positions = {}
    for k in PAIRS:
        origin = ARRAY_END + slots.index(f"XS{k}") * ARRAY_PITCH
        for net, offset in offsets.items():
            x = snap(origin + offset)
            positions[f"{net}{k}"] = x
            positions[f"ws{net[1]}{k}"] = x
    return positions


def tie_positions(ring_left):
    """x of the vss columns: one beside the inverter and one at every synapse boundary."""
    return [snap(ring_left + 1.2)] + [snap(ARRAY_END + s * ARRAY_PITCH)
                                      for s in range(1, len(synapse_array.SYNAPSES) + 1)]


def main():
    split = draw.unit_split(ROWS, DEVICES)
    tokens = {token for _, row in ROWS for token in row}
    variants = dict(draw.variant_of(token, split, DEVICES) for token in tokens)
    cells = make_pcells(variants, "weight_swap")
    pins = pin_positions()

    # place the pairs over their synapses and the inverter at the left
    rows = dict(ROWS)
    units = []
    for k in PAIRS:
        centre = (pins[f"wp{k}"] + pins[f"wn{k}"]) / 2
        units += place_row(rows[f"pair{k}"], split, cells, 2 * centre, DEVICES)[0]
    pmos, _, pmos_width = place_row(rows["inverter_p"], split, cells, 0.0, DEVICES)
    pmos_ring = (RING_INSET, snap(RING_INSET + 2 * (RING_W + RING_CLEAR) + pmos_width))
    pmos_centre = sum(pmos_ring) / 2
    pmos = place_row(rows["inverter_p"], split, cells, 2 * pmos_centre, DEVICES)[0]
    nmos_ring = (snap(pmos_ring[1] + RING_INSET + WELL_GAP), WIDTH - RING_INSET)
    units += pmos + place_row(rows["inverter_n"], split, cells, 2 * INVERTER_X, DEVICES)[0]

    # vertical wires: pins, inverter output and supply ties
    columns = {net: [x] for net, x in pins.items()}
    columns["swap"] = [SWAP_X]
    columns["swapb"] = [SWAPB_X]
    columns["vss"] = tie_positions(nmos_ring[0])
    columns["vdd"] = [snap(pmos_centre)]

    # stack the tracks, the devices and the rings
    below = pack_tracks(row_intervals(units, "below", columns), TRACK_ORDER["below"])
    above = pack_tracks(row_intervals(units, "above", columns), TRACK_ORDER["above"])
    tracks = {"below": {}, "above": {}}
    base = RING_INSET + RING_W + RING_CLEAR + TRACK_W / 2
    for i, line in enumerate(below):
        for net, span in line:
            tracks["below"][net] = (snap(base + (len(below) - 1 - i) * TRACK_PITCH), span)
    y0 = snap(base + (len(below) - 1) * TRACK_PITCH + TRACK_CLEAR)
    top = y0 + max(unit.geo["top_extent"] for unit in units)
    for i, line in enumerate(above):
        for net, span in line:
            tracks["above"][net] = (snap(top + 0.5 + i * TRACK_PITCH), span)
    end = top + 0.5 + (len(above) - 1) * TRACK_PITCH + TRACK_W / 2
    height = snap(end + RING_CLEAR + RING_W + RING_INSET)

    cell = gdstk.Cell("weight_swap")

    # devices and their tracks
    for unit in units:
        draw_unit(cell, unit, y0, tracks)
    reach = {}
    for side in ("below", "above"):
        for net, (y, _) in tracks[side].items():
            xs = [unit.x + pin[0] for unit in units for pin in unit.pins if pin[1] == side and pin[2] == net]
            xs += columns.get(net, [])
            box(cell, "metal2", min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)
            for x in columns.get(net, []):
                via2(cell, x, y)
                reach.setdefault((net, x), []).append(y)

    # p-select over the inverter's PMOS
    for unit in pmos:
        box(cell, "psd", unit.x - 0.18, y0 - 0.3, unit.x + unit.width + 0.18, y0 + unit.geo["height"] + 0.3)

    # guard rings and the inverter's n-well
    draw_ring(cell, nmos_ring[0], RING_INSET, nmos_ring[1], height - RING_INSET, "vss", columns)
    draw_ring(cell, pmos_ring[0], RING_INSET, pmos_ring[1], height - RING_INSET, "vdd", columns)
    box(cell, "nwell", 0, 0, pmos_ring[1] + RING_INSET, height)
    for net in ("vss", "vdd"):
        for x in columns[net]:
            reach[(net, x)] += [RING_INSET + RING_W / 2, height - RING_INSET - RING_W / 2]

    # columns: pins to their edge, swapb between its tracks, ties across the rings
    for net in pins:
        reach[(net, pins[net])].append(height if net.startswith("w") and net[1] in "pn" else 0.0)
    reach[("swap", SWAP_X)].append(height)
    for (net, x), ys in reach.items():
        low, high = min(ys), max(ys)
        low = low if low <= 0.0 else low - 0.25
        high = high if high >= height else high + 0.25
        box(cell, "metal3", x - COLUMN_W / 2, low, x + COLUMN_W / 2, high)

    # supply buses over the rows, tied to every tie column
    # Both keep above the lowest 2 um, where the array joins its replica's
    # weight columns to synapse 1's on Metal4.
    above_middle = (tracks["above"]["swapb"][0] + tracks["above"]["vss"][0]) / 2
    buses = {"vss": snap((y0 + top) / 2), "vdd": snap(above_middle)}
    for net, y in buses.items():
        box(cell, "metal4", 0, y - BUS_W / 2, WIDTH, y + BUS_W / 2)
        label(cell, "metal4", net, 0.2, y - BUS_W / 2, 1.2, y + BUS_W / 2)
        for x in columns[net]:
            via3(cell, x, y)

    # pins at the edges
    for net, x in pins.items():
        low, high = (height - 0.6, height) if net[1] in "pn" else (0.0, 0.6)
        label(cell, "metal3", net, x - COLUMN_W / 2, low, x + COLUMN_W / 2, high)
    label(cell, "metal3", "swap", SWAP_X - COLUMN_W / 2, height - 0.6, SWAP_X + COLUMN_W / 2, height)

    # write the block
    draw.write_block(cell, OUTPUT)
    print(f"weight_swap: {WIDTH:.2f} x {height:.2f} um, {len(below)} tracks below and {len(above)} above")
    print(f"weight_swap: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
