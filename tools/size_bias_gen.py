#!/usr/bin/env python3
"""Bias generator sizing"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# interface
UNIT_N = (1.0, 1.0, 1e-6)      # W um, L um, current of a consumer NMOS unit
UNIT_P = (2.0, 1.0, 1e-6)      # the same for a PMOS unit
NMOS_UNITS = 150
PMOS_UNITS = 120
IX0P, IX0N = 8e-6, 2e-6
VDD = 1.2
BUDGET = 30e-6

# core
CORE_L = 0.5
CORE_FINGERS = 2
CORE_CURRENT = 1.6e-6
K = 4
# A 1 um finger carries less than the wide devices of the tables at the same
# Vgs (narrow-width effect), and the two core branches see different Vds. The
# startup bench gives 1.55 uA with 40 kOhm, this factor times the table value.
NARROW_FACTOR = 1.2
# Current of a feed finger over that of a core diode finger, from the startup
# bench: the feeds work at a larger Vds than the diodes they copy.
FEED_GAIN_N = 1.06
FEED_GAIN_P = 1.34

# outputs and their loads
VBN_FINGERS = 8
VBP_FINGERS = 12
WIRE = 200e-15
VCM_CURRENT = 3.6e-6

# rppd
RSH = 260.0
KAPPA = 1.85
PS = 0.18
DW = 0.006


def row_at_density(kind, l_um, density):
    """Table row at length l_um where the drain current per um is density (A/um)."""
    rows = [row for row in gmid.load(kind) if abs(row["l_um"] - l_um) < 1e-9]
    densities = np.array([row["id_per_um"] for row in rows])
    order = np.argsort(densities)
    return {key: float(np.interp(np.log(density), np.log(densities[order]),
                                 np.array([row[key] for row in rows])[order]))
            for key in rows[0]}


def rppd_length(resistance, width, bends):
    """Segment length in um of an rppd with this many bends."""
    leff = resistance * (width + DW) / RSH
    return (leff - bends * (2 / KAPPA * (width + DW) + PS)) / (bends + 1)


def main():
    print("size_bias_gen: reading the tt 27 C tables")

    # consumer units
    unit_n = row_at_density("nmos", UNIT_N[1], UNIT_N[2] / UNIT_N[0])
    unit_p = row_at_density("pmos", UNIT_P[1], UNIT_P[2] / UNIT_P[0])
    print(f"NMOS unit {UNIT_N[0]}u/{UNIT_N[1]}u at 1 uA: Vgs {unit_n['vgs']:.3f} V, gm/ID {unit_n['gm_id']:.1f}")
    print(f"PMOS unit {UNIT_P[0]}u/{UNIT_P[1]}u at 1 uA: Vsg {unit_p['vgs']:.3f} V, gm/ID {unit_p['gm_id']:.1f}")

    # core resistor from the Vgs difference at densities K apart
    density = CORE_CURRENT / CORE_FINGERS
    diode = row_at_density("nmos", CORE_L, density)
    wide = row_at_density("nmos", CORE_L, density / K)
    r_table = (diode["vgs"] - wide["vgs"]) / CORE_CURRENT
    r_core = round(r_table * NARROW_FACTOR / 1e3) * 1e3
    length = rppd_length(r_core, 0.5, 8)
    print(f"core: M1 {CORE_FINGERS} x 1u/{CORE_L}u, M2 {K * CORE_FINGERS} x 1u/{CORE_L}u, "
          f"dVgs {1e3 * (diode['vgs'] - wide['vgs']):.1f} mV, gm/ID {diode['gm_id']:.1f}")
    print(f"core: R table {r_table / 1e3:.1f} kOhm, chosen {r_core / 1e3:.0f} kOhm, rppd w=0.5u l={length:.0f}u b=8")

    # output mirrors, from the finger currents of the diodes
    i_vbn = VBN_FINGERS * UNIT_N[2] * 0.82
    i_vbp = VBP_FINGERS * UNIT_P[2]
    finger = CORE_CURRENT / CORE_FINGERS
    feed_n = round(i_vbn / (finger * FEED_GAIN_N))
    feed_p = round(i_vbp / (finger * FEED_GAIN_P))
    print(f"vbn: diode {VBN_FINGERS} x 1u/1u at {i_vbn * 1e6:.1f} uA, feed {feed_n} x 2u/{CORE_L}u PMOS fingers")
    print(f"vbp: diode {VBP_FINGERS} x 2u/1u at {i_vbp * 1e6:.1f} uA, feed {feed_p} x 1u/{CORE_L}u NMOS fingers")
    print(f"ix0p {IX0P / UNIT_P[2]:.0f} PMOS units, ix0n {IX0N / UNIT_P[2]:.0f} PMOS units")

    # small-signal settling of the outputs with the column load
    c_vbn = (NMOS_UNITS + VBN_FINGERS) * unit_n["cgg_per_um"] * UNIT_N[0] + WIRE
    c_vbp = (PMOS_UNITS + VBP_FINGERS + 10) * unit_p["cgg_per_um"] * UNIT_P[0] + WIRE
    tau_n = c_vbn / (unit_n["gm_id"] * i_vbn)
    tau_p = c_vbp / (unit_p["gm_id"] * i_vbp)
    print(f"vbn: load {c_vbn * 1e12:.2f} pF, tau {tau_n * 1e9:.1f} ns, 1% after {4.6 * tau_n * 1e9:.0f} ns")
    print(f"vbp: load {c_vbp * 1e12:.2f} pF, tau {tau_p * 1e9:.1f} ns, 1% after {4.6 * tau_p * 1e9:.0f} ns")
    print("vbn, vbp: slewing the load from the rails takes longer, so each output has a slew boost")

    # common-mode divider
    r_half = VDD / 2 / VCM_CURRENT
    print(f"vcm: two rppd of {r_half / 1e3:.0f} kOhm, w=0.5u l={rppd_length(r_half, 0.5, 9):.0f}u b=9, "
          f"{VCM_CURRENT * 1e6:.1f} uA")

    # supply budget at typical, bias synapse currents apart
    sense = 1.0e-6 + 0.5e-6
    total = 2 * CORE_CURRENT + i_vbn + i_vbp + VCM_CURRENT + sense
    print(f"budget: core {2 * CORE_CURRENT * 1e6:.1f}, vbn {i_vbn * 1e6:.1f}, vbp {i_vbp * 1e6:.1f}, "
          f"vcm {VCM_CURRENT * 1e6:.1f}, boost sense {sense * 1e6:.1f}: {total * 1e6:.1f} uA of {BUDGET * 1e6:.0f} uA")
    if total > BUDGET:
        print("size_bias_gen: over budget")
        return 1
    print("size_bias_gen: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
