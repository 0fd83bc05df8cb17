"""Look-ups in the sizing tables

Reads build/tables/KIND_CORNER_TEMPC.csv from tools/gmid_tables.py and
interpolates a row at a given length and gm/ID.
"""

import csv
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"


def load(kind, corner="tt", temp=27):
    path = TABLES / f"{kind}_{corner}_{int(temp)}C.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make tables'")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at_gm_id(kind, l_um, gm_id, corner="tt", temp=27):
    """Row at length l_um (a tabulated length) and a target gm/ID, from the strong-inversion side."""
    rows = [row for row in load(kind, corner, temp) if abs(row["l_um"] - l_um) < 1e-9]
    if not rows:
        raise ValueError(f"no {kind} rows at L = {l_um} um")

    # keep the monotonic part above the gm/ID peak
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    rows = rows[peak:]
    gm_ids = np.array([row["gm_id"] for row in rows])
    if not gm_ids.min() <= gm_id <= gm_ids.max():
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids.min():.2f} to {gm_ids.max():.2f} at L = {l_um} um")
    order = np.argsort(gm_ids)
    return {key: float(np.interp(gm_id, gm_ids[order], np.array([row[key] for row in rows])[order]))
            for key in rows[0]}


def width_for(kind, l_um, gm_id, current, corner="tt", temp=27):
    """Width in um that carries current (A) at this gm/ID."""
    return current / at_gm_id(kind, l_um, gm_id, corner, temp)["id_per_um"]
