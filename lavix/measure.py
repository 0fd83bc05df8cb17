"""Measurements on bench waveforms

Readers for ngspice wrdata files, the gain and offset fit of the dot product,
and settling and wake-up times. Every function raises MeasureError where its
input is missing, garbled or never meets the condition asked for, so that a
bench that can't be measured fails.
"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def sample(time, value, at):
    """Values at the times in at, each inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError(f"sample time outside the record {time[0]:.3g} to {time[-1]:.3g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return np.interp(at, time, value)


def fit_gain_offset(ideal, measured):
    """Least-squares gain and offset of measured against ideal, and the residuals."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.size < 3:
        raise MeasureError("the fit needs at least three pairs of equal length")
    if np.ptp(ideal) == 0:
        raise MeasureError("the ideal values do not vary")
    gain, offset = np.polyfit(ideal, measured, 1)
    residuals = measured - (gain * ideal + offset)
    return gain, offset, residuals


def dot_error_pct(ideal, measured, fullscale):
    """Largest residual after a gain and offset fit, in percent of full scale."""
    if not fullscale > 0:
        raise MeasureError(f"full scale {fullscale} is not positive")
    _, _, residuals = fit_gain_offset(ideal, measured)
    return 100.0 * np.max(np.abs(residuals)) / fullscale


def settle_time(time, value, start, final, band):
    """Time from start until value stays within band of final to the end of the record.

    The last sample must already be inside the band, and the record must go on
    after it settles, or the settling is not shown and MeasureError is raised.
    """
    if not band > 0:
        raise MeasureError(f"band {band} is not positive")
    if start < time[0] or start >= time[-1]:
        raise MeasureError("start lies outside the record")
    keep = time >= start
    t = time[keep]
    outside = np.abs(value[keep] - final) > band
    if outside[-1]:
        raise MeasureError(f"not settled within {band:.3g} of {final:.4g} by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]

    # crossing into the band, between the last sample outside and the next
    t0, t1 = t[last], t[last + 1]
    v0, v1 = value[keep][last] - final, value[keep][last + 1] - final
    edge = band if v0 > 0 else -band
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) if v0 != v1 else t1
    if t[-1] - crossing < 0.1 * (crossing - start):
        raise MeasureError("the record ends too soon after the settling to show it")
    return crossing - start


def first_crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in the given sense."""
    keep = np.ones_like(time, dtype=bool) if after is None else time >= after
    t = time[keep]
    v = value[keep] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    index = hits[0]
    return t[index] + (t[index + 1] - t[index]) * (-v[index]) / (v[index + 1] - v[index])


def worst(figures, largest=True):
    """Name and value of the worst of a dict of figures."""
    if not figures:
        raise MeasureError("no figures to choose from")
    pick = max if largest else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]
