#!/usr/bin/env python3
"""Synapse and input mirror sizing"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

UT = 0.02585
VDD_MIN = 1.08

# interface currents
SINK = 10e-6
WEIGHT_TAIL = 6e-6
X_FULL = 0.6
OUT_FULL = 2.45e-6
DELTA_VW = 0.2
PIN_MIN, PIN_MID, PIN_MAX = 4e-6, 10e-6, 16e-6
BENCH_PIN_CAP = 50e-15
SOURCE_NODE = 0.27

# quad and input diodes at L = 1 um, for matching
QUAD_L = 1.0
IC_MAX = 0.1
# The width stays at the earlier 0.5 um design's 40 um, because the quads'
# drains load the summing wires. Only the length grew, for matching.
QUAD_W = 40.0
# diode to quad width, from the grid fit of syn_grid
DIODE_RATIO = 2
PAIR_L = 1.0
PAIR_GM_ID = 24.0
RPPD_SHEET = 260.0
RPPD_W = 0.5
# half of Rs as drawn, set in syn_grid for 2.45 uA at x = 0.6 and w = 1
RS_HALF_L = 71.0

# sink degeneration
SINK_UNIT = (1.0, 1.0)         # W, L of a 1 uA unit finger, um
SINK_DROP = 0.065
SINK_R_W = 2.0

# the kit's mismatch, typed in from its model files: threshold sigma times
# root area for one device, and rppd sheet sigma times root area (the latter
# fitted to a sampled pair of resistors)
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3
ARSH = 0.018


def gm_id_max(kind, l_um):
    return max(row["gm_id"] for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9)


def ic_at_density(kind, l_um, density):
    rows = [row for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9]
    below = max((row for row in rows if row["id_per_um"] <= density), key=lambda row: row["id_per_um"])
    ratio = below["gm_id"] / gm_id_max(kind, l_um)
    return ((2 / ratio - 1) ** 2 - 1) / 4


def density_row(kind, l_um, density):
    rows = [row for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9]
    return min(rows, key=lambda row: abs(row["id_per_um"] - density))


def main():
    print("synapse sizing at tt, 27 C")

    # weight stage
    i_r = OUT_FULL / X_FULL / 2
    rs_eff = DELTA_VW / i_r
    pair_row = gmid.at_gm_id("pmos", PAIR_L, PAIR_GM_ID)
    pair_w = WEIGHT_TAIL / pair_row["id_per_um"]
    rs = rs_eff - 2 / (PAIR_GM_ID * WEIGHT_TAIL)
    print(f"weight pair: modulation {i_r / WEIGHT_TAIL:.2f}, Rs_eff {rs_eff / 1e3:.1f} kohm")
    print(f"  PMOS pair L {PAIR_L} um, gm/ID {PAIR_GM_ID}, W {pair_w:.1f} um, Vsg {pair_row['vgs']:.3f} V")
    print(f"  Rs first cut {rs / 1e3:.1f} kohm, rppd w {RPPD_W} um l {rs / RPPD_SHEET * RPPD_W:.0f} um")
    # Rs as drawn comes from syn_grid, 12% below the first cut, which only
    # starts that search.
    print(f"  Rs as drawn {2 * RS_HALF_L * RPPD_SHEET / RPPD_W / 1e3:.1f} kohm, two halves of l {RS_HALF_L:.0f} um")
    tails = (SINK - WEIGHT_TAIL - i_r, SINK - WEIGHT_TAIL + i_r)
    print(f"  quad tails at full weight {tails[0] * 1e6:.2f} and {tails[1] * 1e6:.2f} uA")

    # degenerated sinks and their share of the weight offset
    unit_w, unit_l = SINK_UNIT
    sink_row = density_row("nmos", unit_l, 1e-6 / unit_w)
    fingers = round(SINK * 1e6)
    gm_r = sink_row["gm_id"] * SINK_DROP
    resistance = SINK_DROP / SINK
    r_len = resistance / RPPD_SHEET * SINK_R_W
    device_sigma = sink_row["gm_id"] * AVT_NMOS / math.sqrt(fingers * unit_w * unit_l)
    resistor_sigma = ARSH / math.sqrt(SINK_R_W * r_len)
    sink_sigma = (device_sigma + gm_r * resistor_sigma) / (1 + gm_r)
    print(f"sink: {fingers} fingers {unit_w:g}u/{unit_l:g}u, gm/ID {sink_row['gm_id']:.1f}, "
          f"rppd {resistance / 1e3:.1f} kohm (w {SINK_R_W:g} um l {r_len:.1f} um), gm R {gm_r:.2f}")
    print(f"  current sigma {100 * device_sigma:.2f}% bare, {100 * sink_sigma:.2f}% degenerated")

    tail_row = density_row("pmos", 1.0, 0.5e-6)
    tail_sigma = tail_row["gm_id"] * AVT_PMOS / math.sqrt(WEIGHT_TAIL * 1e6 * 2.0)
    offset = math.hypot(math.sqrt(2) * sink_sigma * SINK, math.sqrt(2) * tail_sigma * WEIGHT_TAIL) / (2 * i_r)
    print(f"weight tail: 6 unit fingers 2u/1u, current sigma {100 * tail_sigma:.2f}%")
    print(f"  weight offset estimate {100 * offset:.1f}% of a full weight (sigma)")

    # quad
    quad_max = tails[1] * PIN_MAX / (PIN_MAX + PIN_MIN)
    quad_w = QUAD_W
    quad_ic = ic_at_density("nmos", QUAD_L, quad_max / quad_w)
    print(f"quad: largest device current {quad_max * 1e6:.2f} uA")
    print(f"  L {QUAD_L} um, W {quad_w:g} um, IC {quad_ic:.3f} (limit {IC_MAX})")

    # mirror diodes
    diode_w = DIODE_RATIO * quad_w
    diode_ic = ic_at_density("nmos", QUAD_L, PIN_MAX / diode_w)
    print(f"mirror diode: L {QUAD_L} um, W {diode_w} um, IC {diode_ic:.3f} at {PIN_MAX * 1e6:.0f} uA")
    source_r = SOURCE_NODE / (2 * PIN_MID)
    print(f"  source resistor {source_r / 1e3:.1f} kohm (rppd w 1 um l {source_r / RPPD_SHEET:.0f} um)")
    # two quad pairs average, the diode pair adds in full
    input_sigma = math.hypot(AVT_NMOS / math.sqrt(quad_w * QUAD_L),
                             math.sqrt(2) * AVT_NMOS / math.sqrt(diode_w * QUAD_L))
    full = gm_id_max("nmos", QUAD_L) ** -1 * math.log(PIN_MAX / PIN_MIN)
    print(f"  input offset estimate {100 * input_sigma / full:.1f}% of a full input (sigma)")

    # input node time constant at the smallest pin current
    quad_row = density_row("nmos", QUAD_L, PIN_MIN / (PIN_MIN + PIN_MAX) * tails[0] / quad_w)
    diode_row = density_row("nmos", QUAD_L, PIN_MIN / diode_w)
    cap = 2 * quad_w * quad_row["cgg_per_um"] + diode_w * diode_row["cgg_per_um"] + BENCH_PIN_CAP
    tau = cap / (PIN_MIN * gm_id_max("nmos", QUAD_L))
    print(f"input node: {cap * 1e15:.0f} fF, tau {tau * 1e9:.2f} ns at {PIN_MIN * 1e6:.0f} uA (limit 4 ns)")

    print(f"weight tail: PMOS L 1 um, W {WEIGHT_TAIL * 2e6:.1f} um in {round(WEIGHT_TAIL * 1e6)} fingers (1 uA per 2 um finger)")


if __name__ == "__main__":
    main()
