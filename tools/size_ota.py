#!/usr/bin/env python3
"""Readout and OTA sizing"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# rppd and cap_cmim as the kit's models give them at the typical corner
RPPD_OHM_PER_SQUARE = 260.0
CMIM_F_PER_UM2 = 1.5e-15

# loads and targets
C_LOAD = 0.5e-12
C_SUM = 0.5e-12
R_F = 32e3
C_F = 0.15e-12
GBW_HZ = 400e6
I_SUM = 27e-6
FS_V = 0.6

# one synapse's draw, in bias units of 1 uA
SINK_UNITS = 9
WEIGHT_TAIL_UNITS = 6

# currents, from the budget
I_TAIL = 80e-6
I_SECOND = 100e-6
I_CMFB = 40e-6
I_LOCAL = 10e-6
HELPER_SHARE = 1 / 8

SOURCE_GM_ID = 11.2

# summing wire trim: one unit a wire device, two units a tail side
TRIM_UNITS = 2
TRIM_DEGENERATION = 15e-3 * 1e6

# the sinks' drains sit at vcm, well above the diode's, for about 10 % more current
SINK_DRAIN_GAIN = 1.1


def report(name, text):
    print(f"  {name:<14} {text}")


def cmim_side_um(capacitance):
    return math.sqrt(capacitance / CMIM_F_PER_UM2)


def rppd_length_um(resistance, width_um):
    return resistance / RPPD_OHM_PER_SQUARE * width_um


def main():
    print("sizing the OTA from the tt, 27 C tables")

    # input pair in weak inversion keeps the tail node up at ss, 0 C
    pair = gmid.at_gm_id("nmos", 0.5, 20)
    i_pair = I_TAIL / 2 / (1 + HELPER_SHARE)
    w_pair = i_pair / pair["id_per_um"]
    gm1 = 20 * i_pair
    report("input pair", f"L 0.5, gm/ID 20, {i_pair * 1e6:.1f} uA, W {w_pair:.1f} um, Vgs {pair['vgs']:.3f} V")
    report("helper", f"W {w_pair * HELPER_SHARE:.2f} um, gate on vcm")
    for corner, temp in (("ss", 0), ("ff", 85)):
        try:
            row = gmid.at_gm_id("nmos", 0.5, 20, corner, temp)
            report("", f"Vgs at {corner} {temp} C: {row['vgs']:.3f} V")
        except FileNotFoundError:
            pass

    # Miller capacitor from the gain-bandwidth
    c_miller = gm1 / (2 * math.pi * GBW_HZ)
    side = cmim_side_um(c_miller)
    report("Cc", f"{c_miller * 1e15:.0f} fF, cap_cmim {side:.1f} x {side:.1f} um")

    # second stage; the nulling resistor sits 1.4 times above the pole-zero
    # cancelling value, so its zero adds phase in the left half-plane
    second = gmid.at_gm_id("pmos", 0.25, 10)
    w_second = I_SECOND / second["id_per_um"]
    gm2 = 10 * I_SECOND
    c_out = C_LOAD + C_F * C_SUM / (C_F + C_SUM) + 0.08e-12
    r_cancel = (1 + c_out / c_miller) / gm2
    r_zero = 1.4 * r_cancel
    report("second stage", f"PMOS L 0.25, gm/ID 10, {I_SECOND * 1e6:.0f} uA, W {w_second:.1f} um")
    report("Rz", f"{r_zero / 1e3:.2f} kOhm (cancelling {r_cancel / 1e3:.2f}), "
           f"rppd W 0.5 um, L {rppd_length_um(r_zero, 0.5):.1f} um")
    report("p2", f"{gm2 / (2 * math.pi * c_out) / 1e6:.0f} MHz with {c_out * 1e12:.2f} pF")

    # NMOS sources mirror one local diode at L 0.5, in fingers of its width
    sink = gmid.at_gm_id("nmos", 0.5, 14)
    finger = I_LOCAL / sink["id_per_um"]
    for name, current in (("diode", I_LOCAL), ("tail", I_TAIL), ("sink", I_SECOND), ("cmfb tails", I_CMFB)):
        fingers = round(current / I_LOCAL / (SINK_DRAIN_GAIN if name == "sink" else 1))
        report(name, f"L 0.5, gm/ID 14, {current * 1e6:.0f} uA, {fingers} fingers of {finger:.2f} um")

    # first-stage loads mirror one CMFB diode twice over, so the CMFB can
    # turn them fully off; the degenerated pair keeps the loop gain down
    load = gmid.at_gm_id("pmos", 0.5, 12)
    cmfb_pair = gmid.at_gm_id("nmos", 0.5, 16)
    w_diode = I_CMFB / 2 / load["id_per_um"]
    report("cmfb diode", f"PMOS L 0.5, gm/ID 12, {I_CMFB / 2 * 1e6:.0f} uA, W {w_diode:.1f} um")
    report("load", f"PMOS L 0.5, twice the diode, W {2 * w_diode:.1f} um")
    # the CMFB pair runs at the input pair's density, so its tails' drains sit
    # at the main tail's level and the three tails keep their 1:4 ratio
    w_cmfb = I_CMFB / 2 / i_pair * w_pair
    gm_cmfb = 20 * I_CMFB / 2
    # 30 kOhm, up from 25, holds 60 degrees of common-mode margin with ss
    # transistors and bcs passives, at the cost of about 3 mV of output
    # common-mode error
    r_cmfb = 30e3
    report("cmfb pair", f"L 0.5, gm/ID 20, W {w_cmfb:.1f} um, "
           f"R {r_cmfb / 1e3:.0f} kOhm between sources, gm R/2 {gm_cmfb * r_cmfb / 2:.1f}")
    # the loads sit about 0.16 V lower than the diode, for 2 % more current
    report("", "loads drawn 2 % narrower than twice the diode for the drop across them")

    print("sizing the readout")
    beta = C_F / (C_F + C_SUM)
    report("feedback", f"Rf {R_F / 1e3:.0f} kOhm, L {rppd_length_um(R_F, 1.0):.0f} um at W 1 um; "
           f"Cf {C_F * 1e15:.0f} fF, side {cmim_side_um(C_F):.1f} um; RfCf {R_F * C_F * 1e9:.1f} ns")
    report("crossover", f"{beta * GBW_HZ / 1e6:.0f} MHz at beta {beta:.2f}")

    # degenerated PMOS sources, 0.15 V across rppd, unit fingers of 1 uA
    # gm/ID 11.2 gives 1 um fingers and keeps the diode's gate above the
    # replica's quad tails with slow transistors
    source = gmid.at_gm_id("pmos", 1.0, SOURCE_GM_ID)
    finger = 1e-6 / source["id_per_um"]
    fingers = round(I_SUM / 1e-6)
    w_source = fingers * finger
    r_degeneration = 0.15 / I_SUM
    gm_r = SOURCE_GM_ID * I_SUM * r_degeneration
    sigma_vt = 4e-3 / math.sqrt(w_source * 1.0)
    sigma_current = math.hypot(SOURCE_GM_ID * sigma_vt / (1 + gm_r), 0.002 * gm_r / (1 + gm_r))
    fs_share = sigma_current * I_SUM * R_F / FS_V
    report("CM source", f"PMOS L 1, gm/ID {SOURCE_GM_ID}, {fingers} fingers of {finger:.2f} um, "
           f"Rdeg {r_degeneration / 1e3:.2f} kOhm (L {rppd_length_um(r_degeneration, 1.0):.1f} um at W 1 um), "
           f"gmR {gm_r:.2f}")
    report("", f"pair sigma {sigma_current * 100:.2f} %, {fs_share * 100:.2f} % of FS")

    # diode on the replica synapse's draw, both quad halves of one synapse
    i_diode = 2 * (SINK_UNITS - WEIGHT_TAIL_UNITS) * 1e-6
    diode_fingers = round(i_diode / 1e-6)
    ratio = I_SUM / i_diode
    c_sumr = (2 * fingers + diode_fingers) * finger * source["cgg_per_um"]
    gm_diode = SOURCE_GM_ID * i_diode / (1 + gm_r)
    report("replica", f"one synapse draws {i_diode * 1e6:.0f} uA: diode in {diode_fingers} fingers, "
           f"sources {ratio:.1f} times, Rdeg {r_degeneration * ratio / 1e3:.1f} kOhm")
    report("", f"sumr carries {c_sumr * 1e15:.0f} fF, time constant {c_sumr / gm_diode * 1e9:.1f} ns")

    # wire trim: the copy of the wire side sources 0 to 2 tails into sumr against one tail's sink
    i_tail = TRIM_UNITS * 1e-6
    trim = gmid.at_gm_id("nmos", 1.0, 25)
    gm_side = 25 * i_tail
    g_wire_side = gm_side / (2 + gm_side * TRIM_DEGENERATION)
    range_wire = ratio * i_tail
    gain = ratio * g_wire_side * R_F
    report("wire trim", f"NMOS L 1, gm/ID 25, {i_tail * 1e6:.0f} uA a side, W {i_tail / 2 / trim['id_per_um']:.1f} um "
           f"a wire device, {TRIM_DEGENERATION / 1e3:.0f} kOhm between the tails")
    report("", f"range {range_wire * 1e6:.1f} uA a wire, loop gain {gain:.1f} ({20 * math.log10(gain):.1f} dB) "
           f"through Rf")

if __name__ == "__main__":
    main()
