#!/usr/bin/env python3
"""Swap switch sizing"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

# process, temperature and supply that bound a switch's resistance
CORNERS = [("ss", 0, 1.08), ("ss", 85, 1.08), ("tt", 27, 1.2), ("ff", 85, 1.32)]
WIDTHS_UM = [2, 4, 8, 12, 16, 24]
LENGTH_UM = 0.13

# input side: the largest pin current into one diode of the input mirror
I_INPUT = 16e-6
INPUT_DROP_MAX = 0.02

# weight side: the highest weight level, and a fifth of the weight DAC's 10 kOhm
V_WEIGHT = 0.4
I_PROBE = 1e-6
WEIGHT_OHM_MAX = 2e3


def deck(corner, temp, vdd):
    """Every width at once: an input switch into its diode, a weight switch at its top level."""
    lines = [f"swap switches at {corner} {temp} C {vdd} V",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner}",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             f"Vweight weight 0 {V_WEIGHT}"]
    for width in WIDTHS_UM:
        lines += [f"Iin{width} 0 pin{width} {I_INPUT}",
                  f"XS{width} pin{width} vdd diode{width} 0 sg13_lv_nmos w={width}u l={LENGTH_UM}u",
                  f"XD{width} diode{width} diode{width} source{width} 0 sg13_lv_nmos w=80u l=1u ng=8",
                  f"XR{width} source{width} 0 0 rppd w=1u l=52u b=0",
                  f"Iw{width} 0 gate{width} {I_PROBE}",
                  f"XW{width} gate{width} vdd weight 0 sg13_lv_nmos w={width}u l={LENGTH_UM}u"]
    prints = " ".join(f"v(pin{width})-v(diode{width}) (v(gate{width})-v(weight))/{I_PROBE}"
                      for width in WIDTHS_UM)
    lines += [".control", "op", f"print v(diode{WIDTHS_UM[0]}) {prints}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI / name}" for name in ["psp103.osdi", "r3_cmc.osdi"]]
    return "\n".join(lines) + "\n"


def solve(corner, temp, vdd):
    """Diode level, and the input drop and weight resistance at each width."""
    with tempfile.TemporaryDirectory(prefix="swap_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(spiceinit())
        (work / "swap.sp").write_text(deck(corner, temp, vdd))
        run = subprocess.run(["ngspice", "-b", "swap.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    values = [float(match) for match in re.findall(r"^\S+ = (\S+)$", run.stdout, re.M)]
    if run.returncode != 0 or len(values) != 1 + 2 * len(WIDTHS_UM):
        sys.exit(f"ngspice failed at {corner} {temp} C:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values[0], values[1::2], values[2::2]


def main():
    drops = {width: [] for width in WIDTHS_UM}
    resistances = {width: [] for width in WIDTHS_UM}
    for corner, temp, vdd in CORNERS:
        diode, drop, resistance = solve(corner, temp, vdd)
        print(f"{corner} {temp:3d} C {vdd:.2f} V: input diode at {diode:.3f} V with {I_INPUT * 1e6:.0f} uA", flush=True)
        for width, value, ohms in zip(WIDTHS_UM, drop, resistance):
            drops[width].append(value)
            resistances[width].append(ohms)
            print(f"  W {width:2d} um: input drop {value * 1e3:8.1f} mV, weight switch {ohms / 1e3:6.2f} kOhm",
                  flush=True)

    # smallest widths that hold at every corner
    try:
        input_width = next(width for width in WIDTHS_UM if max(drops[width]) <= INPUT_DROP_MAX)
        weight_width = next(width for width in WIDTHS_UM if max(resistances[width]) <= WEIGHT_OHM_MAX)
    except StopIteration:
        sys.exit("no width meets the switch targets")
    print(f"input switch: W {input_width} um, L {LENGTH_UM} um, at most {max(drops[input_width]) * 1e3:.1f} mV "
          f"at {I_INPUT * 1e6:.0f} uA (target {INPUT_DROP_MAX * 1e3:.0f} mV)", flush=True)
    print(f"weight switch: W {weight_width} um, L {LENGTH_UM} um, at most {max(resistances[weight_width]) / 1e3:.2f} "
          f"kOhm at {V_WEIGHT} V (target {WEIGHT_OHM_MAX / 1e3:.0f} kOhm)", flush=True)


if __name__ == "__main__":
    main()
