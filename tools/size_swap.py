#!/usr/bin/env python3
"""Swap switch sizing"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_tables import MODELS, spiceinit  # noqa: E402

# process, temperature, supply and passives that bound a switch's resistance
CORNERS = [("ss", 0, 1.08, "wcs"), ("ss", 85, 1.08, "wcs"), ("tt", 27, 1.2, "typ"), ("ff", 85, 1.32, "bcs")]
LENGTH_UM = 0.13
FINGER_UM = 8

# input side: a pair at full scale into its diodes, which share one source resistor
INPUT_WIDTHS_UM = [16, 32, 48, 64, 96]
I_HIGH = 16e-6
I_LOW = 4e-6
PIN_MAX = 0.6

# weight side: the highest weight level, and a fifth of the weight DAC's 10 kOhm
WEIGHT_WIDTHS_UM = [1, 2, 4, 8]
V_WEIGHT = 0.4
I_PROBE = 1e-6
WEIGHT_OHM_MAX = 2e3


def deck(corner, temp, vdd, passives):
    """Every width at once: a PMOS input switch pair with its wells on the pins, and a weight switch."""
    lines = [f"swap switches at {corner} {temp} C {vdd} V",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             f"Vweight weight 0 {V_WEIGHT}"]
    for width in INPUT_WIDTHS_UM:
        fingers = width // FINGER_UM
        for side, current in (("high", I_HIGH), ("low", I_LOW)):
            lines += [f"I{side}{width} 0 pin{side}{width} {current}",
                      f"XS{side}{width} pin{side}{width} 0 diode{side}{width} pin{side}{width} sg13_lv_pmos "
                      f"w={width}u l={LENGTH_UM}u ng={fingers}",
                      f"XD{side}{width} diode{side}{width} diode{side}{width} source{width} 0 sg13_lv_nmos "
                      "w=80u l=1u ng=8"]
        lines.append(f"XR{width} source{width} 0 0 rppd w=1u l=52u b=0")
    for width in WEIGHT_WIDTHS_UM:
        lines += [f"Iw{width} 0 gate{width} {I_PROBE}",
                  f"XW{width} gate{width} vdd weight 0 sg13_lv_nmos w={width}u l={LENGTH_UM}u"]
    prints = [f"v(diodehigh{INPUT_WIDTHS_UM[0]})"]
    prints += [f"v(pinhigh{width})-v(diodehigh{width})" for width in INPUT_WIDTHS_UM]
    prints += [f"(v(gate{width})-v(weight))/{I_PROBE}" for width in WEIGHT_WIDTHS_UM]
    lines += [".control", "op"] + [f"print {name}" for name in prints] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def solve(corner, temp, vdd, passives):
    """Diode level, the input drop at each width and the weight switch's resistance at each width."""
    with tempfile.TemporaryDirectory(prefix="swap_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(spiceinit())
        (work / "swap.sp").write_text(deck(corner, temp, vdd, passives))
        run = subprocess.run(["ngspice", "-b", "swap.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    values = [float(match) for match in re.findall(r"^\S+ = (\S+)$", run.stdout, re.M)]
    if run.returncode != 0 or len(values) != 1 + len(INPUT_WIDTHS_UM) + len(WEIGHT_WIDTHS_UM):
        sys.exit(f"ngspice failed at {corner} {temp} C:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values[0], values[1:1 + len(INPUT_WIDTHS_UM)], values[1 + len(INPUT_WIDTHS_UM):]


def main():
    pins = {width: [] for width in INPUT_WIDTHS_UM}
    resistances = {width: [] for width in WEIGHT_WIDTHS_UM}
    for corner, temp, vdd, passives in CORNERS:
        diode, drop, resistance = solve(corner, temp, vdd, passives)
        print(f"{corner} {temp:3d} C {vdd:.2f} V {passives}: diode at {diode:.3f} V with {I_HIGH * 1e6:.0f} uA",
              flush=True)
        for width, value in zip(INPUT_WIDTHS_UM, drop):
            pins[width].append(diode + value)
            print(f"  input PMOS W {width:2d} um: {value * 1e3:7.1f} mV, pin at {diode + value:.4f} V", flush=True)
        for width, ohms in zip(WEIGHT_WIDTHS_UM, resistance):
            resistances[width].append(ohms)
            print(f"  weight NMOS W {width:2d} um: {ohms / 1e3:6.2f} kOhm", flush=True)

    # smallest widths that hold at every corner
    try:
        input_width = next(width for width in INPUT_WIDTHS_UM if max(pins[width]) <= PIN_MAX)
        weight_width = next(width for width in WEIGHT_WIDTHS_UM if max(resistances[width]) <= WEIGHT_OHM_MAX)
    except StopIteration:
        sys.exit("no width meets the switch targets")
    print(f"input switch: PMOS W {input_width} um in {input_width // FINGER_UM} fingers, L {LENGTH_UM} um, "
          f"pin at most {max(pins[input_width]):.4f} V at {I_HIGH * 1e6:.0f} uA (target {PIN_MAX} V)", flush=True)
    print(f"weight switch: NMOS W {weight_width} um, L {LENGTH_UM} um, at most "
          f"{max(resistances[weight_width]) / 1e3:.2f} kOhm at {V_WEIGHT} V (target {WEIGHT_OHM_MAX / 1e3:.0f} kOhm)",
          flush=True)


if __name__ == "__main__":
    main()
