#!/usr/bin/env python3
"""Sizing tables for sg13_lv MOS

Writes build/tables/KIND_CORNER_TEMPC.csv: one row per length and gate bias, with
current density, gm/ID, intrinsic gain, fT and the capacitances per width that
the delay estimates need. The tables come from ngspice on the kit's models.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.6
STEP = 0.01
FIELDS = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "vth"]


def deck(kind, length_um, corner, temp):
    """One DC sweep of Vgs at fixed Vds for one device and length."""
    device = f"sg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    probe = f"n.xm1.n{device}"
    saves = " ".join(f"@{probe}[{f}]" for f in FIELDS)
    return f"""gm/ID sweep {device} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib mos_{corner}
.temp {temp}
Vg g 0 0
Vd d 0 {sign * VDS}
XM1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1
.control
set wr_singlescale
set wr_vecnames
save {saves}
dc Vg 0 {sign * 1.2} {sign * STEP}
wrdata out.dat {saves}
.endc
.end
"""


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ["psp103.osdi", "r3_cmc.osdi"]:
        lines.append(f"osdi {OSDI / name}")
    return "\n".join(lines) + "\n"


def sweep(kind, length_um, corner, temp):
    """Run one sweep and return its rows as dicts."""
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(spiceinit())
        (work / "sweep.sp").write_text(deck(kind, length_um, corner, temp))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                             capture_output=True, text=True, timeout=300)
        data = work / "out.dat"
        if run.returncode != 0 or not data.exists():
            sys.exit(f"ngspice failed for {kind} L={length_um}u:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        lines = data.read_text().split("\n")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        values = dict(zip(header, map(float, line.split())))
        row = {"vgs": abs(values[header[0]])}
        for field in FIELDS:
            key = next(h for h in header if h.endswith(f"[{field}]"))
            row[field] = values[key]
        rows.append(row)
    return rows


def table_rows(kind, corner, temp):
    """Derived figures per length and bias, weak to strong inversion."""
    out = []
    for length_um in LENGTHS_UM:
        print(f"  {kind} L={length_um} um at {corner}, {temp} C", flush=True)
        for row in sweep(kind, length_um, corner, temp):
            ids = abs(row["ids"])
            if ids < 1e-12:
                continue
            gm = abs(row["gm"])
            gds = abs(row["gds"])
            cgg = abs(row["cgg"])
            out.append({
                "l_um": length_um,
                "vgs": round(row["vgs"], 4),
                "vth": round(abs(row["vth"]), 4),
                "id_per_um": ids / WIDTH_UM,
                "gm_id": gm / ids,
                "gm_gds": gm / gds if gds > 0 else math.inf,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
                "cgg_per_um": cgg / WIDTH_UM,
                "cgd_per_um": abs(row["cgd"]) / WIDTH_UM,
                "cdd_per_um": abs(row["cdd"]) / WIDTH_UM,
            })
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for kind in ["nmos", "pmos"]:
        rows = table_rows(kind, args.corner, args.temp)
        path = out / f"{kind}_{args.corner}_{int(args.temp)}C.csv"
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"wrote {path} ({len(rows)} rows)", flush=True)


if __name__ == "__main__":
    main()
