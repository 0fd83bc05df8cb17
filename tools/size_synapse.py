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
SINK = 9e-6
WEIGHT_TAIL = 6e-6
X_FULL = 0.6
OUT_FULL = 2.45e-6
DELTA_VW = 0.2
PIN_MIN, PIN_MID, PIN_MAX = 4e-6, 10e-6, 16e-6
BENCH_PIN_CAP = 50e-15
# mirror source level, raised from 0.2 V to make room for the sink cascodes
SOURCE_NODE = 0.29

QUAD_L = 0.5
IC_MAX = 0.1
IC_QUAD = 0.05
# diode to quad width, from the grid fit of syn_grid (input error 0.08% at 2)
DIODE_RATIO = 2
PAIR_L = 1.0
PAIR_GM_ID = 24.0
CASCODE_L = 1.0
# The cascode gates hang on the input pins and are strongly inverted while the
# pins charge after a power-down, so the cascodes are kept small.
CASCODE_GM_ID = 21.0
CASCODE_FINGER = 4.0
# wake-up bypass of the cascodes
BYPASS_PULLUP = 1e-6
SHORT_L = 0.13
TRIP_W = 1.0
PIN_LOW_LEVEL = 0.45
RPPD_SHEET = 260.0
RPPD_W = 0.5
# half of Rs as drawn, set in syn_grid for 2.45 uA at x = 0.6 and w = 1
RS_HALF_L = 71.0


def gm_id_max(kind, l_um):
    return max(row["gm_id"] for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9)


def gm_id_at_ic(kind, l_um, ic):
    """EKV: gm/ID = (gm/ID)max * 2 / (1 + sqrt(1 + 4 IC))"""
    return gm_id_max(kind, l_um) * 2 / (1 + math.sqrt(1 + 4 * ic))


def ic_at_density(kind, l_um, density):
    rows = [row for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9]
    below = max((row for row in rows if row["id_per_um"] <= density), key=lambda row: row["id_per_um"])
    ratio = below["gm_id"] / gm_id_max(kind, l_um)
    return ((2 / ratio - 1) ** 2 - 1) / 4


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
    # The pair's n-well on vdd lifts its threshold, so its drain stays
    # saturated when the starved tail node rises.
    print(f"  quad tails at full weight {(SINK - WEIGHT_TAIL - i_r) * 1e6:.2f} and {(SINK - WEIGHT_TAIL + i_r) * 1e6:.2f} uA")

    # sink cascodes, each split in two halves on xp and xn
    half = SINK / 2
    cascode_row = gmid.at_gm_id("nmos", CASCODE_L, CASCODE_GM_ID)
    cascode_w = math.ceil(half / cascode_row["id_per_um"] / CASCODE_FINGER) * CASCODE_FINGER
    print(f"sink cascode: two halves of {half * 1e6:.1f} uA, L {CASCODE_L} um, gm/ID {CASCODE_GM_ID}, "
          f"W {cascode_w:.0f} um in {cascode_w / CASCODE_FINGER:.0f} fingers, Vgs {cascode_row['vgs']:.3f} V")

    # cascode bypass: byp falls once either pin drives its short NMOS past the pull-up
    short_rows = [row for row in gmid.load("nmos") if abs(row["l_um"] - SHORT_L) < 1e-9]
    trip = min(short_rows, key=lambda row: abs(row["id_per_um"] * TRIP_W - BYPASS_PULLUP))
    low = min(short_rows, key=lambda row: abs(row["vgs"] - PIN_LOW_LEVEL))
    print(f"cascode bypass: pull-up {BYPASS_PULLUP * 1e6:.0f} uA (one PMOS unit), trip NMOS W {TRIP_W} um "
          f"L {SHORT_L} um trips at {trip['vgs']:.2f} V")
    print(f"  at a pin of {PIN_LOW_LEVEL} V one trip NMOS carries {low['id_per_um'] * TRIP_W * 1e6:.1f} uA, "
          f"{low['id_per_um'] * TRIP_W / BYPASS_PULLUP:.0f} times the pull-up")

    # quad
    tail_max = SINK - WEIGHT_TAIL + i_r
    quad_max = tail_max * PIN_MAX / (PIN_MAX + PIN_MIN)
    quad_gm_id = gm_id_at_ic("nmos", QUAD_L, IC_QUAD)
    quad_row = gmid.at_gm_id("nmos", QUAD_L, quad_gm_id)
    quad_w = math.ceil(quad_max / quad_row["id_per_um"] / 4) * 4
    quad_ic = ic_at_density("nmos", QUAD_L, quad_max / quad_w)
    print(f"quad: largest device current {quad_max * 1e6:.2f} uA, gm/ID for IC {IC_QUAD} is {quad_gm_id:.1f}")
    print(f"  L {QUAD_L} um, W {quad_w} um, IC {quad_ic:.3f} (limit {IC_MAX})")

    # mirror diodes
    diode_w = DIODE_RATIO * quad_w
    diode_ic = ic_at_density("nmos", QUAD_L, PIN_MAX / diode_w)
    print(f"mirror diode: L {QUAD_L} um, W {diode_w} um, IC {diode_ic:.3f} at {PIN_MAX * 1e6:.0f} uA")
    source_r = SOURCE_NODE / (2 * PIN_MID)
    bias_r = SOURCE_NODE / 10e-6
    print(f"  source resistor {source_r / 1e3:.1f} kohm (rppd w 1 um l {source_r / RPPD_SHEET:.0f} um), "
          f"bias pair {bias_r / 1e3:.1f} kohm less its switch")

    # input node time constant at the smallest pin current
    weak_row = gmid.at_gm_id("nmos", QUAD_L, quad_gm_id)
    cascode_gates = 2 * cascode_w * cascode_row["cgg_per_um"]
    cap = (2 * quad_w + diode_w) * weak_row["cgg_per_um"] + cascode_gates + BENCH_PIN_CAP
    tau = cap / (PIN_MIN * gm_id_max("nmos", QUAD_L))
    print(f"input node: {cap * 1e15:.0f} fF, tau {tau * 1e9:.2f} ns at {PIN_MIN * 1e6:.0f} uA (limit 4 ns)")

    # sinks and tails from the contract's unit devices
    print(f"sink: NMOS L 1 um, W {SINK * 1e6:.1f} um in {round(SINK * 1e6)} fingers (1 uA per 1 um finger)")
    print(f"weight tail: PMOS L 1 um, W {WEIGHT_TAIL * 2e6:.1f} um in {round(WEIGHT_TAIL * 1e6)} fingers (1 uA per 2 um finger)")


if __name__ == "__main__":
    main()
