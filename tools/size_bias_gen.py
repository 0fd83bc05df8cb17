#!/usr/bin/env python3
"""Bias generator sizing"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# interface
UNIT_N = (1.0, 1.0, 1e-6)      # W um, L um, current of a consumer NMOS unit
UNIT_N_DROP = 0.065            # V across the degeneration of an NMOS unit
UNIT_P = (2.0, 1.0, 1e-6)      # the same for a PMOS unit
NMOS_UNITS = 200
PMOS_UNITS = 150
IX0_FINGERS = (12, 3)          # core mirror fingers for the bias synapse's two inputs
VDD = 1.2
BUDGET = 30e-6
UT = 0.02585

# weak-inversion core
CORE_L = 0.25
CORE_FINGERS = 8
CORE_CURRENT = 1.6e-6
K = 8
# The resistor carries UT ln K plus a few mV, because M1 is not at zero
# inversion. The startup bench shows 61 mV at the typical corner.
CORE_EXCESS = 1.14
MIRROR_FINGER = 2.0            # um of each PMOS core finger, at L = 0.5 um

# outputs and their loads
VBN_UNITS = 8
VBP_UNITS = 16
STACK_DENSITY = 1e-6           # A a finger in the stacked diode and the vbp cascode
WIRE = 200e-15
VCM_CURRENT = 7e-6

# slew boosts, reference over the units that sense the output
BOOST_N = (2, 2 * 0.8)         # NMOS units sensing vbn, reference in units
BOOST_P = (4, 3)               # PMOS units sensing vbp, NMOS reference units

# start-up pull-up, gate on vcm
PULLUP_W = 0.15
PULLUP_L = 100.0
KICK_LIMIT = 0.01

# rppd
RSH = 260.0
KAPPA = 1.85
PS = 0.18
DW = 0.006


def row_at_density(kind, l_um, density, corner="tt", temp=27):
    """Table row at length l_um where the drain current per um is density (A/um)."""
    rows = [row for row in gmid.load(kind, corner, temp) if abs(row["l_um"] - l_um) < 1e-9]
    densities = np.array([row["id_per_um"] for row in rows])
    order = np.argsort(densities)
    return {key: float(np.interp(np.log(density), np.log(densities[order]),
                                 np.array([row[key] for row in rows])[order]))
            for key in rows[0]}


def row_at_vgs(kind, l_um, vgs):
    """Table row at length l_um and this gate voltage."""
    rows = [row for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9]
    return min(rows, key=lambda row: abs(row["vgs"] - vgs))


def rppd_length(resistance, width, bends):
    """Segment length in um of an rppd with this many bends."""
    leff = resistance * (width + DW) / RSH
    return (leff - bends * (2 / KAPPA * (width + DW) + PS)) / (bends + 1)


def main():
    print("size_bias_gen: reading the tt 27 C tables")

    # consumer units
    unit_n = row_at_density("nmos", UNIT_N[1], UNIT_N[2] / UNIT_N[0])
    unit_p = row_at_density("pmos", UNIT_P[1], UNIT_P[2] / UNIT_P[0])
    print(f"NMOS unit {UNIT_N[0]}u/{UNIT_N[1]}u at 1 uA: Vgs {unit_n['vgs']:.3f} V, gm/ID {unit_n['gm_id']:.1f}, "
          f"gm/gds {unit_n['gm_gds']:.0f}")
    print(f"PMOS unit {UNIT_P[0]}u/{UNIT_P[1]}u at 1 uA: Vsg {unit_p['vgs']:.3f} V, gm/ID {unit_p['gm_id']:.1f}, "
          f"gm/gds {unit_p['gm_gds']:.0f}")
    print(f"NMOS unit: {1 / unit_n['gm_gds'] * unit_n['gm_id']:.2f} per V of drain voltage, "
          "so the vbp feed gets a cascode that holds its drain at vbn")

    # core devices stay in weak inversion at every table corner
    density = CORE_CURRENT / CORE_FINGERS
    print(f"core: M1 {CORE_FINGERS} x 1u/{CORE_L}u at {density * 1e9:.0f} nA a finger, M2 {K * CORE_FINGERS} fingers")
    for corner, temp in (("tt", 27), ("ss", 0), ("ff", 85)):
        diode = row_at_density("nmos", CORE_L, density, corner, temp)
        wide = row_at_density("nmos", CORE_L, density / K, corner, temp)
        print(f"core {corner} {temp} C: gm/ID of M1 {diode['gm_id']:.1f}, of M2 {wide['gm_id']:.1f}")

    # resistor for UT ln K at the core current
    v_r = UT * math.log(K) * CORE_EXCESS
    r_core = v_r / CORE_CURRENT
    print(f"core: UT ln K {1e3 * UT * math.log(K):.1f} mV, {1e3 * v_r:.1f} mV with the excess, "
          f"R {r_core / 1e3:.1f} kOhm, rppd w=0.5u l={rppd_length(r_core, 0.5, 8):.1f}u b=8")
    temps = {"slow_cold": 273.15, "typical": 300.15, "fast_hot": 358.15}
    for name, kelvin in temps.items():
        print(f"core {name}: UT/R gives {kelvin / temps['typical']:.2f} x typical before the resistor corner")

    # core mirror and vbn feed
    finger = CORE_CURRENT / 2
    mirror = row_at_density("pmos", 0.5, finger / MIRROR_FINGER)
    feed = round(VBN_UNITS * UNIT_N[2] / finger)
    print(f"core mirror: 2 x {MIRROR_FINGER}u/0.5u, {finger * 1e6:.2f} uA a finger, Vsg {mirror['vgs']:.3f} V")
    print(f"vbn: diode {VBN_UNITS} units, feed {feed} PMOS fingers of the core mirror")
    unit_r = UNIT_N_DROP / UNIT_N[2]
    for name, units in (("vbn diode", VBN_UNITS), ("vbp feed", VBP_UNITS), ("vbn boost sense", BOOST_N[0]),
                        ("vbp boost reference", BOOST_P[1])):
        print(f"  {name}: {units} units over {unit_r / units / 1e3:.2f} kOhm")
    print(f"bias synapse: {IX0_FINGERS[0]} and {IX0_FINGERS[1]} core mirror fingers, "
          f"{IX0_FINGERS[0] * finger * 1e6:.1f} and {IX0_FINGERS[1] * finger * 1e6:.1f} uA")

    # stacked diode and the vbp cascode at one density
    stack = row_at_density("nmos", 0.5, STACK_DENSITY)
    print(f"vbn stack: {round(VBN_UNITS * UNIT_N[2] / STACK_DENSITY)} fingers 1u/0.5u, "
          f"Vgs {stack['vgs']:.3f} V above vbn; vbp cascode {round(VBP_UNITS * UNIT_N[2] / STACK_DENSITY)} fingers")
    print(f"vbp: feed {VBP_UNITS} NMOS units, diode {VBP_UNITS} PMOS units")

    # small-signal settling of the outputs with the column load
    c_vbn = (NMOS_UNITS + VBN_UNITS + VBP_UNITS + 5) * unit_n["cgg_per_um"] * UNIT_N[0] + WIRE
    c_vbp = (PMOS_UNITS + VBP_UNITS + 10 + BOOST_P[0]) * unit_p["cgg_per_um"] * UNIT_P[0] + WIRE
    # degeneration lowers the diode's transconductance by 1 + gm R
    gm_r = unit_n["gm_id"] * UNIT_N_DROP
    tau_n = c_vbn * (1 + gm_r) / (unit_n["gm_id"] * VBN_UNITS * UNIT_N[2])
    tau_p = c_vbp / (unit_p["gm_id"] * VBP_UNITS * UNIT_P[2])
    print(f"vbn: load {c_vbn * 1e12:.2f} pF, gm R {gm_r:.2f}, tau {tau_n * 1e9:.1f} ns")
    print(f"vbp: load {c_vbp * 1e12:.2f} pF, tau {tau_p * 1e9:.1f} ns")

    # boost thresholds below the final unit current
    for name, (sense, reference), gm_id in (("vbn", BOOST_N, unit_n["gm_id"]),
                                             ("vbp", BOOST_P, unit_p["gm_id"])):
        ratio = reference / sense
        print(f"{name} boost: reference {ratio:.2f} of the sensing units, off {1e3 * math.log(1 / ratio) / gm_id:.0f} mV "
              "from the final value")

    # weak pull-up of the start-up against the 1% limit
    pullup_row = row_at_vgs("pmos", 2.0, VDD / 2)
    pullup = pullup_row["id_per_um"] * PULLUP_W * 2.0 / PULLUP_L
    print(f"start-up: pull-up {PULLUP_W}u/{PULLUP_L:.0f}u, {pullup * 1e9:.1f} nA, "
          f"{100 * pullup / CORE_CURRENT:.2f}% of the core current (limit {100 * KICK_LIMIT:.0f}%)")

    # common-mode divider
    r_half = VDD / 2 / VCM_CURRENT
    print(f"vcm: two rppd of {r_half / 1e3:.0f} kOhm, w=0.5u l={rppd_length(r_half, 0.5, 9):.0f}u b=9, "
          f"{VCM_CURRENT * 1e6:.1f} uA")

    # supply budget at typical, bias synapse currents apart
    sense = BOOST_N[1] * UNIT_N[2] + BOOST_P[1] * UNIT_N[2]
    total = 2 * CORE_CURRENT + (VBN_UNITS + VBP_UNITS) * UNIT_N[2] + VCM_CURRENT + sense
    print(f"budget: core {2 * CORE_CURRENT * 1e6:.1f}, vbn {VBN_UNITS}, vbp {VBP_UNITS}, "
          f"vcm {VCM_CURRENT * 1e6:.1f}, boost references {sense * 1e6:.1f}: {total * 1e6:.1f} uA "
          f"against the {BUDGET * 1e6:.0f} uA line")
    if total > BUDGET:
        print("size_bias_gen: over the budget line, see the supply current in the startup bench")
    print("size_bias_gen: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
